# Design notes

Each failure met while building the first cut, with its cause and the fix. Figures name the bench and corner that made them.

## Integrator and filter

**Outputs collapsed to ground.** A `pfet_01v8` load carries only about 15 uA at a source-gate voltage of 1.05 V, because its threshold is near 1 V. Every PMOS in the signal path is now `pfet_01v8_lvt`.

**Output common mode 44 mV low, common-mode gain -19.6 dB at DC.** The CMFB's balanced current ran through the node A diode, so the mirror ratio to the loads could not equal the CMFF ratio (about 20% residual). The CMFB's output-side current is now mirrored into node A, and the diode is an exact 1:1 cascoded copy of a load. The common-mode gain of the filter is then below -35.7 dB from DC to 100 MHz (scratch AC deck at tt).

**Excess phase of 0.6 degrees at 40 MHz.** The input device's gate-drain capacitance feeds the input forward to the output. Two cross-coupled MIM capacitors of 2.3 x 2.3 um (inn to the positive drain, inp to the negative one) cancel it, which gives 0.37 degrees (`integrator` bench, tt).

**DAC currents far too small.** The kit's `mult` on a transistor scales its mismatch but not its current in these models. The binary bits are built from `nf` multiples of a unit finger.

**DAC cascode out of saturation at ss_hot, code 31 (-60 mV).** With vcp at vdd - 0.95 V, vtune can only reach about vcp plus an lvt threshold. The triode devices were widened to W6 and the DAC cascode lengthened to L1, which leaves +4 mV (`tuning` bench, ss_hot).

**OTA DC gain 43 to 46 dB instead of 56 dB.** The bias leaves the PMOS load about 0.3 V and the input drain 0.36 V, so neither device is far into saturation. With an ideal vcp of vdd - 1.15 V the gain reached only 49.8 dB. This is still open.

## Bias, ladder, comparator and replica

**The iref pin rose to about 95 V in power-down.** Switching the reference diode off left the bench's current source with no path. The diode now stays connected, and vbn is switched instead.

**Bias start-up of about 150 ns at ss_cold.** The `nfet_01v8` switch on vbn was in weak inversion. An lvt switch settles vcn within 100 ns at every corner.

**Replica gm far too low (34 uS).** With vcn at 1.05 V and an `nfet_01v8` cascode, the input device had about 0.13 V across it. A wider lvt cascode fixed it.

**Precharge moved by the replica's own currents.** With the OTA connected to the capacitors during precharge, its offset, common-mode and output-conductance currents flowed through the ladder taps. Even on 2 kohm taps the precharged difference was -9.1% at tt and -59% at ss_cold, which confirms a case from the second review of the plan. The ladder was cut to 2 kohm a tap and fed with 100 uA during calibration only, and the OTA is now isolated from the capacitors while they precharge.

**Comparator too slow.** Its first stage saturates during the 402 mV ramp, and the node between the stages recovered across a large gate. A smaller second-stage gate and a larger tail current brought the rising decision to 13 ns, but the falling decision still took 19 to 24 ns (`comparator` bench).
