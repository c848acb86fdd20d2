# Design notes

Each failure met while building the first cut, with its cause and the fix. Figures name the bench and corner that made them.

## Integrator and filter

**Outputs collapsed to ground.** A `pfet_01v8` load carries only about 15 uA at a source-gate voltage of 1.05 V, because its threshold is near 1 V. Every PMOS in the signal path is now `pfet_01v8_lvt`.

**Output common mode 44 mV low, common-mode gain -19.6 dB at DC.** The CMFB's balanced current ran through the node A diode, so the mirror ratio to the loads could not equal the CMFF ratio (about 20% residual). The CMFB's output-side current is now mirrored into node A, and the diode is an exact 1:1 cascoded copy of a load. The common-mode gain of the filter is then below -35.7 dB from DC to 100 MHz (scratch AC deck at tt).

**Excess phase of 0.6 degrees at 40 MHz.** The input device's gate-drain capacitance feeds the input forward to the output. Two cross-coupled MIM capacitors of 2.3 x 2.3 um (inn to the positive drain, inp to the negative one) cancel it, which gives 0.37 degrees (`integrator` bench, tt).

**DAC currents far too small.** The kit's `mult` on a transistor scales its mismatch but not its current in these models. The binary bits are built from `nf` multiples of a unit finger.

**DAC cascode out of saturation at ss_hot, code 31 (-60 mV).** With vcp at vdd - 0.95 V, vtune can only reach about vcp plus an lvt threshold. The triode devices were widened to W6 and the DAC cascode lengthened to L1, which leaves +4 mV (`tuning` bench, ss_hot).

**OTA DC gain 43 to 46 dB instead of 56 dB.** The bias leaves the PMOS load about 0.3 V and the input drain 0.36 V, so neither device is far into saturation. With an ideal vcp of vdd - 1.15 V the gain reached only 49.8 dB. This is still open.

**CMFB loop gain read through a voltage break never crossed 0 dB.** Node A is a diode node of about 1 kohm, driven by the CMFB's high output resistance, so an inductor-and-capacitor voltage break there overstates the loop gain badly. The `cmfb` deck breaks the loops in current mode at node A instead, which agreed with a double-injection check within 0.8 degrees at tt.

## Bias, ladder, comparator and replica

**The iref pin rose to about 95 V in power-down.** Switching the reference diode off left the bench's current source with no path. The diode now stays connected, and vbn is switched instead.

**Bias start-up of about 150 ns at ss_cold.** The `nfet_01v8` switch on vbn was in weak inversion. An lvt switch settles vcn within 100 ns at every corner.

**Replica gm far too low (34 uS).** With vcn at 1.05 V and an `nfet_01v8` cascode, the input device had about 0.13 V across it. A wider lvt cascode fixed it.

**Precharge moved by the replica's own currents.** With the OTA connected to the capacitors during precharge, its offset, common-mode and output-conductance currents flowed through the ladder taps. Even on 2 kohm taps the precharged difference was -9.1% at tt and -59% at ss_cold, which confirms a case from the second review of the plan. The ladder was cut to 2 kohm a tap and fed with 100 uA during calibration only, and the OTA is now isolated from the capacitors while they precharge.

**Comparator too slow.** Its first stage saturates during the 402 mV ramp, and the node between the stages recovered across a large gate. A smaller second-stage gate and a larger tail current brought the rising decision to 13 ns, but the falling decision still took 19 to 24 ns (`comparator` bench).

**Make-before-break output chopper.** The replica's first chopper swapped the OTA outputs between the capacitors. Its straight and crossed gates overlapped for about 200 ps, and the outputs' 70 to 80 fF of junction and switch capacitance shared charge at the swap. The replica then ran 8.8% fast at tt but only 4.3% fast at ss_cold, so the cold corners calibrated 7% high. The chopper now swaps currents at the cascode sources, where both sides of each switch sit at nearly the same voltage, and each OTA output stays on its own capacitor for the whole window.

**Replica triodes in another model bin.** The half-scale replica used triodes of W3, and the integrator W6, so the two fell in different model bins. Twice the replica's gm against the integrator's was 0.938 at tt and 0.881 at ff_cold. Each replica triode is now two W6 devices in series, which keeps the integrator's bin at half the conductance.

**Replica common mode drooped 100 mV in the window.** The replica's CMFB pairs left their linear range at ±200 mV output, so the common mode fell through the ramp and turned into a differential error that changed with corner (window drift from +0.1% to -3.8%). The CMFB now senses the outputs through MIM capacitors whose common node is reset to vref outside the window, so the droop is 3 to 5 mV. Always-on copies of the chopper switches in the node A path keep the diode's drops equal to the branches'.

**A fixed DAC current gave 53% more gm when cold.** gm per half at code 16 was 351 uS at tt and 538 uS at ss_cold, because a triode-degenerated branch has lower Vs and higher mobility when cold. At the cap crossings the target then fell below code 0 (ss, -40 C, low MIM) or above code 31 (ff, 85 C, high MIM). The DAC's unit current now comes from a loop that holds a fixed gm: a quarter-scale generator at vref and a copy at 0.9 vref on the same triode gate differ by a fixed current taken from the reference, so gm is about that current over 90 mV. gm at code 16 now spans about ±4% over process and temperature, and every target lands between codes 10.9 and 23.0 at the four corners and four cap crossings (`tuning` bench).

**Vtune generator's input in triode at ss_hot.** With its cascode gate on vref, the generator's input drain sat 0.11 V below the OTA's, so the reference loop tracked the wrong gm. The generator cascodes now take a local copy of vcn.

**Linear DAC could not meet both the span and the 3% step.** A linear array that spans ±35% at tt steps by more than 3% near the lowest landing code (ff_cold, low MIM). Above code 15 each LSB adds a quarter unit more, which keeps every step near the landing codes between 1.8% and 2.9%.

**Reference loop start-up of 764 ns.** The loop's sink had to slew about 10 pF of array gates. A start-up kick pulls the array gate lines down until the reference generator conducts, which brings vtune within 0.1% in 218 ns. The logic now waits twelve periods, not eight, before the first trial.

**Comparator decision longer than one period.** The falling decision takes 19 to 24 ns after a 402 mV ramp, so the logic holds the capacitors for two periods before the synchroniser samples the comparator.

**Calibration 3.5% high at every corner after the DAC change.** The new DAC moved the replica's trim, and the search landed at 41.3 MHz at tt. The replica MIM was retrimmed from 11.65 to 10.95 um with the `ramp` bench, after which the whole circuit calibrates to 39.18 to 40.40 MHz at the four corners. The `ramp` bench later turned out to open its window 68 ns after cal_en rose, before vtune had settled from the calibration path switching on. It now opens the window twelve periods after cal_en, as the logic does. Read that way at tt (`signoff sim signoff/soutra.toml ramp --corner tt`, run on the circuits of commit e4a3518 with this bench), the replica's zero crossing sits at code 14.47 and the filter's 40 MHz code at 15.77, a tracking error of -3.1%. That agrees with the whole circuit landing at 39.18 MHz at tt. A C_rep about 3% larger would centre tt at 40 MHz; it is not made yet, because it needs the corner and mismatch runs again.

**Replica-to-filter mismatch of about 3% sigma.** Over ten samples at tt the calibrated cutoff first spread with a sigma of 1.9 MHz, and three samples missed 38 MHz or 42 MHz. Zeroing the threshold mismatch of one device group at a time showed that the two Vtune generators and the two current arrays, which are separate devices for the filter and the replica, set most of the vtune-to-vtuner error. Their area was made four times larger at the same W/L and in the same model bins, which brought the ten samples to 38.32 to 40.37 MHz. The filter's own OTA mismatch (about 2.7%) and the replica's unchopped PMOS cascodes (about 2.2%) are the largest terms left.
