# Design notes

Each failure met while building the first cut, with its cause and the fix. Figures name the bench and corner that made them.

## Integrator and filter

**Outputs collapsed to ground.** A `pfet_01v8` load carries only about 15 uA at a source-gate voltage of 1.05 V, because its threshold is near 1 V. Every PMOS in the signal path is now `pfet_01v8_lvt`.

**Output common mode 44 mV low, common-mode gain -19.6 dB at DC.** The CMFB's balanced current ran through the node A diode, so the mirror ratio to the loads could not equal the CMFF ratio (about 20% residual). The CMFB's output-side current is now mirrored into node A, and the diode is an exact 1:1 cascoded copy of a load. The common-mode gain of the filter is then below -35.7 dB from DC to 100 MHz (scratch AC deck at tt).

**Excess phase of 0.6 degrees at 40 MHz.** The input device's gate-drain capacitance feeds the input forward to the output. Two cross-coupled MIM capacitors of 2.3 x 2.3 um (inn to the positive drain, inp to the negative one) cancel it, which gives 0.37 degrees (`integrator` bench, tt).

**DAC currents far too small.** The kit's `mult` on a transistor scales its mismatch but not its current in these models. The binary bits are built from `nf` multiples of a unit finger.

**DAC cascode out of saturation at ss_hot, code 31 (-60 mV).** With vcp at vdd - 0.95 V, vtune can only reach about vcp plus an lvt threshold. The triode devices were widened to W6 and the DAC cascode lengthened to L1, which leaves +4 mV (`tuning` bench, ss_hot).

**OTA DC gain 43 to 46 dB instead of 56 dB.** The bias leaves the PMOS load about 0.3 V and the input drain 0.36 V, so neither device is far into saturation. With an ideal vcp of vdd - 1.15 V the gain reached only 49.8 dB. This is still open.

**OTA DC gain still short with longer PMOS devices or boosted cascodes.** The PMOS side sets about 90% of the output conductance at every corner, and the present cell gives 38.3 dB at ff_hot. At tt the load has 0.227 V across it against a vdsat of 0.242 V. At 1.7 V the load and its cascode share 0.8 V, and even a saturated lvt load of L 0.5 keeps a gds of 40 to 55 uS. Loads of L 1 and cascodes of L 2, with vcp from a W1.2 diode in the bias cell, gave 56.4, 51.0, 59.7, 57.4 and 45.4 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot, but the larger gates on node A and the cascode sources made the v1 loop of the `cmfb` deck unstable at tt. A one-transistor booster on each PMOS cascode (5 uA each, about 5% more OTA current) gave 62.4 dB at tt and 61.8 dB at ss_hot. Its source-gate voltage sets the load's drain and moves from 0.26 V at ff_hot to 0.62 V at ss_cold, so no size brings ss_cold and ff_hot to 56 dB together. The closest (55.5 and 55.99 dB there) cut the v1 margin to 43.2 degrees at tt, and with any booster the v2 loop lags more than 90 degrees at 1 MHz, which the deck's sign check rejects. These figures are from scratch copies of the `integrator` and `cmfb` decks on the schematics. This is still open.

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

**Reference loop start-up of 764 ns.** The loop's sink had to slew about 10 pF of array gates. A start-up kick pulls the array gate lines down until the reference generator conducts, which brings vtune within 0.1% in 218 ns. The logic then waited twelve periods, not eight, before the first trial (nineteen now; see the first trial below).

**Comparator decision longer than one period.** The falling decision takes 19 to 24 ns after a 402 mV ramp, so the logic held the capacitors for two periods before the synchroniser sampled the comparator. With the two-period ramp the comparator joins the capacitors at the ramp's end and is read 1.5 periods later (30 ns, the row's limit).

**Calibration 3.5% high at every corner after the DAC change.** The new DAC moved the replica's trim, and the search landed at 41.3 MHz at tt. The replica MIM was retrimmed from 11.65 to 10.95 um with the `ramp` bench, after which the whole circuit calibrates to 39.18 to 40.40 MHz at the four corners. The `ramp` bench later turned out to open its window 68 ns after cal_en rose, before vtune had settled from the calibration path switching on. It now opens the window twelve periods after cal_en, as the logic does. Read that way at tt (`signoff sim signoff/soutra.toml ramp --corner tt`, run on the circuits of commit e4a3518 with this bench), the replica's zero crossing sits at code 14.47 and the filter's 40 MHz code at 15.77, a tracking error of -3.1%. That agrees with the whole circuit landing at 39.18 MHz at tt. A C_rep about 3% larger would centre tt at 40 MHz; it is not made yet, because it needs the corner and mismatch runs again.

**Replica-to-filter mismatch of about 3% sigma.** Over ten samples at tt the calibrated cutoff first spread with a sigma of 1.9 MHz, and three samples missed 38 MHz or 42 MHz. Zeroing the threshold mismatch of one device group at a time showed that the two Vtune generators and the two current arrays, which are separate devices for the filter and the replica, set most of the vtune-to-vtuner error. Their area was made four times larger at the same W/L and in the same model bins, which brought the ten samples to 38.32 to 40.37 MHz. The filter's own OTA mismatch (about 2.7%) and the replica's unchopped PMOS cascodes (about 2.2%) are the largest terms left.

**The replica's tuning path could not be switched off cleanly.** The vtuner array and generator (about 53 uA) stay on after done, and every way tried of switching them off with cal_en disturbed vp, the gate line that all the arrays and the reference loop share (scratch transients of the analog top at tt). Pulling the vtuner cascode gates to vdd drove the vtuner sources into triode, and their channel charge dropped vtune 8% for about 300 ns. Cutting the vtuner sources from vp through a transmission gate instead left vtune within 0.65% when cal_en fell, but short lvt devices in that gate leaked 196 uV into vp, and the line, parked at vdd, pulled vp up when it joined again. After a start-up through pd a wide second gate hid that, but a calibration restarted by rst_n alone left vtune and vtuner 3.1% and 3.7% low at the first window, enough to turn the first decision. The vtuner path was therefore left on after done, at a cost of about 0.1 mW. It has since been removed with the replica's own generator (below).

## Corners and mismatch

**Calibrated cutoff followed the capacitor corner.** The whole circuit calibrated low with high R and C and high with low R and C, about 5% apart at every transistor corner. Scratch decks of the `ramp` bench's code-16 step at tt, on the kit's corner files with one passive moved at a time, separated the two suspects. With the MIM corner alone the replica ran 2.75% faster than the filter at high MIM and 4.55% slower at low MIM, and with the resistor corner alone it moved by 0.2 to 0.3%. With the comparator taken off the replica's capacitors the replica ran 52% fast, so the comparator's input gates were about a third of C_rep and made its fixed share about 50%, against about 20% in the filter. The comparator now joins the replica's capacitors only after the window. C1, C2 and C_rep are built from one 4.5 um unit plate, and a 3 x 2.4 um low-Vt MOS capacitor gives C_rep the filter's fixed share. The same decks then gave 0.41%, 0.54% and 0.71% at high, nominal and low MIM.

**Ladder levels followed the sheet resistance.** The ladder's feed currents were copies of iref, so its levels moved about 14% with the resistor corner, and every absolute error term with them. A loop now holds vref across 22.5 units of the ladder's own resistor and feeds the string with copies of that current, so each unit drops vref/22.5. With the resistor corner alone the replica-against-filter figure then moved by 0.006%. The loop's first compensation (a 10 um MIM on the feed gates) left 54 degrees of phase margin at tt (`ladder` bench); a 20 um MIM gives 63 degrees, and the threshold settles within 0.1% 133 ns after cal_en rises.

**Ramp bench read the ramp after the comparator joined.** With the comparator sampling the replica's capacitors after the window, the `ramp` bench's reading 4 ns after the window included the charge sharing, and its chop fell with the window instead of half a period later as in the logic. The bench now drives chop as the logic does and reads the ramp at the end of the window.

**Replica mismatch from its PMOS loads and cascodes.** Scratch decks of the `ramp` bench's code-16 step at tt, with a 3 mV gate shift on one replica device at a time, moved the ramp by 1.69% for a PMOS cascode, 0.56% for an input device, 0.54% for a PMOS load and 0.17% for an NMOS cascode. The lvt PMOS devices have the kit's largest threshold mismatch (10.9 mV um), and the loads sat at the edge of triode (vds 0.18 to 0.20 V against vdsat 0.20 to 0.24 V), so a cascode's offset moved the load current and the common mode, and the replica's gm follows its common mode. Wider loads alone, or a longer or wider cascode, moved these little or added capacitance to C_rep. A narrower vcp diode in the bias (1.35 um, from 2.7 um) lowers vcp by about 60 mV and takes the cascode's effect to 0.58%, and replica loads of 32/1 at the integrator's W/L halve their own sigma. The zero-step drift sigma over ten samples fell from 0.93% to 0.31% (`drift` bench), and the lower vcp also raised the OTA's gain by about 5 dB. It raised the DAC's fixed sink current too, and gm with it, by 2.4%, so the sink's source width went from 1.40 to 1.37 um.

**Replica slow at the slow corners: the window cut off the input's delay.** With the passives tracking, the calibrated cutoff followed the transistor corner instead: the `ramp` bench's code-16 step put the replica 4.9% slow against the filter at ss_cold and 2.2% fast at ff_hot, against tt. Scratch ramp decks on the extracted filter, with the replica's internal nodes saved, showed the ramp losing 1.16 ns of its 20 ns at tt and 1.81 ns at ss_cold. The window opened and closed with the step, so the time that the input gates and the OTA take to answer the step was lost at its start and never given back at its end, and the chop in mid-window lost twice the input path's delay again (1.4% at ss_cold with the chop held off). The ramp now runs for two periods, from the falling edge before the step to the falling edge after it (a new logic output, `win`), so both of the step's edges lie inside it and their delays cancel; the chop still swaps at the falling edge inside the step, which leaves one period of each chop state for the offset. The step and chopper gates are four times wider. In the same decks the spread against tt fell from -5.4..+2.1% to -2.3..+2.8%.

**The filter's gm followed its own common-mode error.** The rest of the spread was in the filter, not the replica: at nominal R and C the filter's cutoff against its integrator's DC gm moved by +1.1% at ss, -40 C and -4.4% at ff, 85 C (scratch decks of the integrator's admittances and the filter's cutoff at code 16). Each integrator's CMFB held its outputs 7 mV below vref at tt, 10 mV below at ss, -40 C and 10 mV above at ff, 85 C, because the CMFF copy and node a sit about 0.26 V above the outputs and the OTA's output conductance turns that into a current that the CMFB must take up. The integrator's gm falls by about 0.12% for each mV of input common mode (3.5% from 0.88 to 0.91 V at tt), and the replica's inputs sit at vref, so the filter's gm moved against the replica's by about 2% between those corners. The CMFF triodes as two W6 devices in series moved every corner by the same +10 mV and left the spread. A common-mode servo now holds the filter's nodes at vref: a fifth integrator in the damping connection (`cmsense`) makes the same error, and a small amplifier (`cmservo`) moves the CMFB reference of all five until that integrator's outputs sit at vref. Its loop has 85 to 87 degrees of margin at 2.5 to 3.2 MHz (`cmservo` bench), and the nodes then sit 2.5 to 4.9 mV below vref at every corner, the amplifier's own offset.

**Precharge gate's charge with the OTA on the capacitors.** A first cut of the new timing kept the OTA on the capacitors through the precharge, so that the ramp started when pre fell. The precharge gates' turn-off charge then had no window gate's charge against it, and the precharged difference was 2.4% off at tt (`precharge` bench). win now rises as pre falls, as the window gate did before.

**First trial before vtuner settled, and a counter that wrapped.** The whole circuit read the replica about 2.5% slower than the `ramp` bench. The first trial, which decides the MSB, came 290 ns after reset release, when vtuner was still 6 to 7 mV below its final value (calibrate transients with the tuning line saved), so the replica looked 3% slow at code 16. The logic now waits 19 periods before the first precharge and reads the comparator 1.5 periods after the ramp instead of 2.5 (its slowest decision is 24 ns, row `comparator_fall`), so done still comes within 64 periods (59). With 19 the 4-bit state counter wrapped, and the first run gave done at 43 periods; the counter is 5 bits wide now.

**Kit buffers' slow edges on the wide input gates.** The top level drives step and chop through kit buffers, and the wider gates loaded them directly. In scratch ramp decks the buffers' edges took 1.7% (step) and 1.5% (chop) off the ramp at tt against the bench's ideal drive. Both phases of step and chop now come from local inverters inside the replica, and the buffered and ideal drives then differ by 0.1%.

**The replica's upper output leaked at ff_hot.** At ff, 85 C, 1.7 V the replica's upper output (1.09 V) left its PMOS cascode 0.21 V, and the zero-step drift over the two-period ramp was -9.4% there against -3.0% at tt (scratch drift decks), so the replica ran 2.3% fast against tt. NMOS cascodes of 24/0.5 and PMOS cascodes of 64/1 (from 12/0.25 and 32/1) reduce it. PMOS cascodes of 128/2 tracked within 0.4% of tt at ff_hot and ss_cold, but their gates put a pole near 100 MHz into the replica's CMFB loop, which lost its margin (-12 degrees at ff_cold, `replica` bench), so they were not kept.

**The `cmfb` deck dropped a stable loop.** The deck took a loop gain whose phase at 1 MHz lagged by more than 90 degrees for positive feedback. With the lower vcp the v2 loop's gain at ff_cold rose to 71 dB at 10 kHz, its dominant pole fell below 1 MHz, and the deck gave no margin. A sweep from 10 kHz did not serve, because there the break itself turned the v2 loop's phase to -160 degrees at ss_cold. The deck now checks at 1 MHz that the loop lags rather than leads; the margins are unchanged where the old check passed.

**The extracted integrator was four times slower to simulate.** Magic extracts each finger as its own transistor, 136 in one integrator against 25 in the schematic, and the whole-circuit transient took about 9 minutes of CPU at tt. `layout/reduce.py` merges fingers that share gate, bulk, model, size and both other nets into one transistor with `nf`, and drops shorted dummies, which leaves the 25 transistors and every extracted capacitor. The benches of the whole circuit take that netlist, and the calibrate transient is back to about 4 minutes.

**The replica's own tuning line added its own mismatch.** The replica ran on vtuner, a second array and generator of the DAC that carried half an LSB less current, so that the search's truncation was centred at every code. Mismatch draws on scratch ramp decks at tt (eight seeds, every other group's mismatch switched off with `mult`) gave the two generators and arrays a replica-to-filter sigma of 1.36% on their own, the largest term found. The replica now runs on the filter's vtune, and its capacitor is half a code larger instead (trim plates of 3.55 um from 2.9 um), so the search still lands on the code nearest the filter's 40 MHz code. A ratio centres exactly only at one code, but the held codes lie between 11 and 22 over the corners, where half a step is 1.0 to 1.3% against the 1.17% of code 16. The `ramp` bench now reads the replica's crossing less half a code, and gives -0.007% at tt (`signoff sim signoff/soutra.toml ramp --corner tt` on the working tree of this change). The vtuner path and its power are gone.

**The servo handed its sensing integrator's offset to the whole filter.** After that change one of CI's ten samples at tt calibrated to 42.78 MHz. The replica read the filter 4.8% slow in that sample. A deck that instantiates the analog top first, as the calibrate decks do, keeps the sample's draws, and zeroing one group's mismatch at a time in it moved the tracking error from 4.83% to 3.10% for the servo's sensing integrator and to 3.13% for the four filter integrators together, and to 4.41% for the replica. The DAC, the bias, the ladder and the servo's amplifier moved it by less than 0.05%. The servo moves vrefc until the sensing integrator's outputs sit at vref, so that integrator's random common-mode offset (vrefc sat 18 mV below its nominal value in that sample) moves every integrator of the filter, and none of the replica. Three sensing integrators now share the node, which divides that term by about 1.7 and costs about 1.1 mW (4.23 mW at tt). The ten samples at tt that CI runs then calibrate to 38.08 to 41.46 MHz (`signoff sim signoff/soutra.toml calibrate` on the working tree of this change), and the thirty of `make mismatch` to 38.08 to 41.46 MHz with a sigma of 0.73 MHz and a mean of 39.95 MHz.

**Comparator offset after the charge sharing.** The comparator's input offset has a sigma of 1.89 mV at tt (`signoff sim signoff/soutra.toml comparator --corner tt --samples 10`). It decides on the replica's residual after the capacitors share their charge with its inputs, 0.68 of the residual at tt (`model` bench), which then shrinks further while its first stage swings and kicks back through the input devices' gate-drain capacitance (to about 0.58 of the residual 20 ns later in a calibrate transient at tt). A 1% error of the ramp leaves about 2.5 mV at its inputs, so the offset is worth about 0.7 to 0.8% of the cutoff, a third of a code. In one sample it took a ramp that ended 1.75% short for a fast one. Larger input devices do not help, because their capacitance shares the residual away in proportion. It is not mended, and it stays one of the terms of `cutoff_spread`.

**Mismatch samples are redrawn by any change of the device list.** The kit draws each device's mismatch in the order in which ngspice instantiates the devices, so removing the vtuner devices gave every later device of CI's ten samples a new draw. Ten samples before and after a change are therefore two different sets. The replica's move to vtune was judged on 30 samples at tt (38.05 to 42.78 MHz, sigma 1.23 MHz, mean 39.83 MHz, against 37.91 to 41.25 MHz, sigma 0.98 MHz, mean 39.55 MHz before), which do not separate the two sigmas, and on the decks of the two notes above, which keep the draws.

**Scratch decks bin multi-finger devices by total width.** A scratch deck run as `ngspice -b` without signoff's start-up file (which sets `ngbehavior=hsa`) selects a model bin by a device's total width, not its width per finger. The DAC's eight-finger cells of 0.6 um then fall in the 3 to 5 um bin and are evaluated with negative Vsat and Pclm, at 85 times their current. Every scratch run above used the start-up file.

## Stability

**Replica CMFB rang inside the window.** The replica's capacitive-sense CMFB sensed the OTA outputs with a ratio of 0.79 and crossed over at 110 to 310 MHz, next to the poles of node A and the cascodes. The window switches sit between the OTA outputs and C_rep, so above about 100 MHz the loop sees mostly the capacitance of the OTA outputs, and its gain rises again near 300 MHz. The `replica` bench, which breaks the loop in current mode at node A with the outputs on the precharge taps, gave 31 to 52 degrees over the five corners (`signoff sim signoff/soutra.toml replica` at each corner). With the outputs at vref, as at the end of the ramp, a scratch run of the bench left ss_cold almost no margin (0.3 degrees), because the window switches are weakest there. A common-mode kick of 5 uA for 0.9 ns into each output at ff_cold rang at 211 MHz and decayed by 0.32 per half cycle, a damping ratio of 0.34 (scratch transient of the window with the 80 mV step). On the circuits of commit e5cb93e, with the comparator still on C_rep, the same kick decayed by 0.62 per half cycle and the bench gave 24 degrees at ff_cold.

Ten unit plates from the sense node to vss now take the sense ratio to 0.34. The bench gives 72.7 to 90.0 degrees at the precharge taps and 72.3 to 99.2 degrees with the outputs at vref, and scratch runs of it with 0.2 pF (about 30% of C_rep) taken off each output leave at least 53 degrees, at ff_cold. The same kick now decays without ringing. A smaller tail or pair lowers the crossover as well, but it changes the pair's balanced output current (1.8 uA into node A at tt), and with it node A during the precharge. Scratch runs with a 25 uA tail moved the precharged difference by up to 0.16% and the ramp by up to 0.65%, which the plates do not.

The lower loop gain costs common-mode offset. At window opening the loop must take up the replica's common-mode current imbalance (about 3 uA at tt), so from 0.5 ns after the window opens to its end the output common mode now falls by 11 to 21 mV over the five corners, against 5 to 13 mV before (scratch window transients). Little of it reaches the difference. On the same decks the 20 ns ramp moved by at most 0.15% (ff_hot), the `precharge` bench's figures by at most 0.03% (precharged difference) and 0.28% (window drift), and the `drift` bench's sigma over ten samples at tt, with the draws kept paired, from 0.790% to 0.803%. These scratch runs used the ladder of commit e5cb93e, because the new ladder does not settle within the 68 ns that the `precharge` and `drift` benches give it.

**The servo's cell netlist carries the integrator's schematic as well.** `signoff` writes each cell's schematic into the bench netlist with the cells that it instantiates, so `cmsense` brings the integrator's schematic after the extracted integrator, and ngspice warns of the redefinition and keeps the first, extracted, one. The whole-circuit and block benches list the integrator first, so every one of them simulates the extracted cell.

## Calibration logic

**Global placement took a minute on eight threads.** With `NUM_CORES=8` on a shared machine, global placement of the 170-cell block took 37 to 58 s and 126 s of CPU, against under 1 s on two threads, because idle OpenMP threads spin by default and compete with the other jobs. `flow/run.py` sets `OMP_WAIT_POLICY=passive`, after which placement takes about 1 s on eight threads and the whole flow 55 s (`python3 -m flow.run`).

**Hold slack fell below the repair margin after detailed routing.** With `HOLD_SLACK_MARGIN = 0.1`, hold slack was 0.13 ns after global routing and 0.075 ns after detailed routing, on the removal check of the synchronised reset at the fast corner. A margin of 0.2 ns leaves 0.226 ns at the fast corner and 0.784 ns at the slow one, for five more repair buffers (21 against 16).

## Model

**Model cutoff 2% low against the whole circuit.** The model's first fit decks returned the reference current's 5 Mohm source resistance to ground, as the tuning and integrator benches did, while the whole-circuit decks return it to vdd. The bias then carried about 1.8% less current, vtune sat 4.2 mV low at code 16 (0.9673 V against 0.9715 V) and gm was about 1.7% low, so the model's 40 MHz code came out at 16.58 against 15.85 from the `ramp` bench. Every deck now returns it to vdd, the block benches too, and the model's 40 MHz code at tt is 15.95 (`model` bench). The tuning bench then reads gm at code 0 as 0.661 of 355 uS, above the 0.65 of the DAC's span, which `signoff/pending` lists.

**Noise analysis aborted in the integrator fit.** After the DC sweep of the output current the `.noise` operating point did not converge, and a `save` list placed before it left the noise analysis nothing to save. The fit deck now runs the noise first, then the AC and the DC sweep.

**Sweep results lost between analyses.** Vectors first set with `let` after an analysis belong to that analysis's plot and vanish at the next one. The fit and search decks create them in the constant plot before the first analysis. Note also that `ac lin 2` gives one point in ngspice, so the tuning fit asks for three (1, 20.5 and 40 MHz) and reads the first and the last.

## Mismatch budget

**The budget's tracking bench.** `make budget` measures each term of the calibrated cutoff's sigma on its own bench over ten fixed-seed samples at tt. The tracking bench (`benches/budget/track.sp`, run by `soutra/budget.py`) takes the `ramp` bench's circuit and reads the filter's cutoff error at code 16 less the replica's ramp error there, which is the error that the search leaves in the calibrated cutoff. A group's mismatch is kept and every other kit device gets `mult=1e6`, which scales its draw by 1/1000 but draws it all the same, so each group sees the same draws as with every group on. The bench prints one replica input device's threshold shift to show it: -1.836 mV with the replica's group on and with every group on in sample 1, and -0.0018 mV with only the filter's group on.

**The filter's triodes set most of its term.** On the circuits of commit 643212c (`signoff sim benches/budget.toml ... --corner tt --samples 10`), the groups gave 1.83% sigma for the filter's integrators, 1.47% for the replica, 0.95% for the ladder, 0.65% for the three sensing integrators and the servo, 0.22% for the DAC and bias, and 3.13% with every group on. Split by role, the filter's triodes alone gave 1.51% and its input devices 0.16%. Each half's triode was one w=6 finger of 3 um2. It is now two chains of two w=6 fingers in series, four times the area at the same conductance and in the same model bin as the replica's chains, drawn P N N P about the row's centre with uncontacted series nodes. The drawn integrator passed DRC, LVS and its own configuration at once (`signoff run signoff/integrator.toml`, SIGNOFF PASS), and its excess phase at tt went from 0.37 to -0.16 degrees, because the larger source node adds a little lead (`integrator` bench on the extracted cell).

**The replica's term is spread over every role.** The replica's devices gave 0.53% (inputs), 0.60% (triodes) and 0.66% (loads and cascodes) of its 1.47%, and the CMFF, the capacitive CMFB and the switches the rest. In sample 9 every role moved the replica slow together, which made the 3.8% outlier of that sample. No single device is to blame, so the replica is sized for matching as a whole.

**The output node's common mode was left to OTA4's own CMFB.** A bench of the filter with its servo (`cmoffset`, ten samples at tt) put the output node's common-mode offset at 8.45 mV sigma, OTA4's CMFB offset less the mean of the three sensing cells, which is 1.18% sigma of the cutoff through OTA3's gm. Meeting 0.2% through the CMFB would need about 25 times its device area in every integrator. The servo now senses the output node itself with a differential-difference pair (standard-Vt 8/2 devices, an lvt 8/8 mirror), so only its own offset is left: 1.23 mV and 0.169% (`cmoffset`, ten samples at tt), at a cost of 53 fF of gate on each side of C2, and the three sensing integrators and their 1.7 mW are gone (2.57 mW at tt on the calibrate bench). The first try, a standard-Vt 4/4 mirror, sat its diode at 0.43 V, near the pairs' triode edge, and held the output 5.9 mV off. A servo on all four integrators' references then stuck after power-down: vrefc fell to 0.25 V, v1 followed to 0.33 V, and the second integrator could no longer pull its outputs down. Only the second integrator's CMFB now takes vrefc, which is the one whose outputs the servo senses. Row `cm_start` holds the start-up from power-down.

**An exponential DAC.** Steps of equal ratio from 0.65 to 1.35 of 355 uS need 2.38% a code, and gm follows about the 1.7th power of the array current, so the array current must itself be exponential. The array is a base of about 57.6 units and 23 cells, each on when all of its code bits are high (five single bits, ten pairs and eight triples), with weights first set from the measured gm-to-current law and then trimmed over tuning-bench runs at tt, because the short long-length fingers do not follow W/L exactly. The triode's move to series chains moved the law (gm about as the 1.68th power of the current), and a second trim of 18 runs gives steps of 2.377 to 2.397% over 0.6496 to 1.3504 of 355 uS at tt (`tuning` bench). Once the base's fraction finger needed a stack, it was written as one segment of it, with several times its current, so the base now uses the cells' own stacking code. The first cut missed `tuning_settle` at the hot corners (0.218% at ss_hot), because on the step from 16 to 15 twelve cells switch on at once and each one's source node took its charge from vtune, a 45 mV dip with a 13 ns time constant. Idle cells now dump into an NMOS diode instead of vss, and cells under one unit use narrow switches (0.026% at ss_hot). The model's fit then stopped at its first point, because the linear start was already within 1e-5 of the sweep; its tolerances are 1e-15.

**The DAC's span rested on the benches' kinder reference.** Every deck fed iref from a 20 uA source with 5 Mohm from vdd beside it, so the pin received about 20.18 uA, and the DAC's cells had been trimmed on that. With exactly 20 uA into the pin the `tuning` bench at tt read gm at code 0 and code 31 as 0.642 and 1.338 of 355 uS, so `tuning_high` missed, and the cells' ratio left both ends inside 0.65 and 1.35 over only about 0.3% of overall scale. The resistors are gone from every deck. Widening the fixed sink alone leaves almost no room, because the ratio narrows as the scale grows (a 1.39 um sink gave 0.6493 and 1.3493, a ratio that fits both ends over only about 0.05% of scale). The base and cells are trimmed again, over twelve runs of a copy of the `tuning` bench's code sweep at tt, for 0.6472 to 1.3568 with steps of 2.388 to 2.437%, about 0.5% past each end. A first cut of the trim (0.6464 to 1.3562) also changed how seven of the array's devices were split into fingers and segments, which redrew every later device's mismatch: CI's ten samples at tt then gave 39.09 to 41.10 MHz with a sigma of 0.616 MHz and missed `cutoff_3sigma` at 42.02 MHz. The first cut was not run over more samples, so how much of that was the draw alone is not known. The trim now keeps each cell's device and segment count, so the draws stay those of the earlier trim, and the same ten samples give 39.45 to 40.79 MHz with a sigma of 0.385 MHz, against 39.39 to 40.72 MHz and 0.38 MHz before (`signoff sim signoff/soutra.toml calibrate --corner tt`, commit 9053c9b). On that commit, against the earlier runs on the circuits of commit 6ab684a, `make mismatch` gives a sigma of 0.415 MHz over thirty samples at tt (0.42 before) and, at ff_hot_low, 38.36 to 39.56 MHz with a mean of 38.84 MHz, a sigma of 0.403 MHz and mean less three sigma of 37.63 MHz (38.26 to 39.49 MHz, 38.77, 0.41 and 37.55 before). `make budget` gives every term within 2% of its earlier figure (replica devices 0.719%, truncation 0.703%, filter 0.478%, DAC and bias 0.230%, servo 0.227%, ladder 0.142%, comparator 0.047%, drift 0.272%, output node's common mode 0.220%), so no listed miss worsens by more than a tenth there. The CI run of commit 9053c9b gives the replica's tracking as -2.81 to +1.73% over the six corners (-2.83 to +1.74% before) and the model's agreement at ff_cold as 3.09% (3.04% before), within a tenth too.

**Ladder pieces.** The ladder's ratio rested on ten small units. Every resistor is now a 5.73 by 5.81 um piece of 402 ohm, the widest drawn width, because the kit's head term sets most of res_high_po's mismatch and shrinks only with width. The string is twenty units of two pieces in parallel, with the threshold across twenty and the step across four, so the ratio stays 5.0 and the taps keep 2 kohm and 400 ohm. The ratio's sigma fell from 0.415% to 0.145% (`ladder` bench, ten samples at tt, different draws), and the loop's margin from 63.1 to 58.4 degrees at tt (51.5 at ss_cold) with the larger resistors' capacitance.

**The comparator's offset grew at its floating inputs.** After the charge sharing the comparator's inputs float on the replica's capacitors, and its first stage's swing kicked back through the input devices' gate-drain capacitance. A bench that builds the replica's sampling network from kit devices with their mismatch silenced (`sampler`) and bisects the trip point at the capacitors over two trials, as the logic runs them, gave 5.0 mV sigma at the capacitors, 1.24% of the threshold, over ten samples at tt. The comparator is now auto-zeroed while `pre` holds its inputs at vref: a resistor-loaded preamp with a gain of about 4.3, whose drains swing little and return at the trip point to where they sat during the auto-zero, two unit plates a side that store the offset, and a gain stage whose inputs close onto their own drains during `pre`. The trip point's sigma is 0.19 mV (0.047%) over ten samples at tt, and 0.38 mV (0.096%) in a scratch run with the sampling gates' mismatch on too. A latch set by chop and cleared by pre keeps the comparator on the capacitors through the read. Three things went wrong on the way. A standard-Vt 2/1 mirror in the gain stage put its diode at 0.65 V, left the tail in triode and moved the trip point by 1.87 mV, so the mirror and the output device are low-Vt. The reset gates' turn-off charge arrived before the auto-zero ended, which gave 1.04 mV over ten samples with the sampling gates' mismatch on, so the reset gates now open two slow inverters after `pre` falls. Minimum standard-Vt reset gates were worse (0.81 mV), so they stay low-Vt.

**A deeper triode costs phase.** A triode of three chains of three fingers a half would take the filter's triode term from 0.67% to about 0.45%, but the larger source node gave -1.04 degrees of excess phase at tt (`integrator` bench on the schematic), past the 0.5 degrees of row `ota_phase`, so the integrator keeps two chains of two.

**A full-scale replica.** The replica runs only during calibration, so it is now sized for matching: every device of its signal path is a copy of the integrator's half (the input, the two chains of two triode fingers, the CMFF input and triode), the NMOS cascodes, PMOS loads and cascodes keep the old replica's W/L at twice the width for their headroom, and C_rep is eighteen unit plates a side with 7.5 um trim plates and a MOS capacitor of twice the old one. Its capacitive CMFB is doubled too, so its loop keeps its crossover. The replica's term fell from 1.90% to 0.83% and its zero-step drift from 0.77% to 0.30% (`budget_replica` and `drift`, ten samples at tt each, different draws before and after). A first cut doubled the plates twice and ramped 40% short, and a plain doubling of the switches left the precharged difference at 0.44% at ff_hot_low, because the window's opening kicks twice the capacitance. Local inverters on `pre` and `win` and a 3.1 um precharge gate balance that charge again (0.038 to 0.173% in magnitude over the six corners, `precharge` bench). The balance is steep: a 2.4 um gate gave -0.12% and a 4 um gate 0.55% at ff_cold.

**The replica's tracking over the corners got worse.** After the series triodes, the servo on the output node and the full-scale replica, the `ramp` bench's tracking error runs from -2.83% at ff_hot_low to +1.74% over the six corners, where commit 643212c had -0.30 to 0.76% at five corners and -2.43% at ff_hot. The calibrated cutoff stays within 38.75 to 41.04 MHz, but the model, whose search assumes a replica that tracks, holds one code above the transistors at ff_cold and misses row `model_agreement` by 0.04% there. The filter's own finite gain does not explain it alone: ff_cold has 50.1 dB of OTA gain and still tracks at -1.94%, and ss_hot has 44.5 dB and tracks at +1.74%.

Scratch copies of the `ramp` bench at the nominal devices, with the model bench, split it into parts. The first is the replica's own leak. With both step taps tied to vref, the precharged difference decays over the window by 1.42% of the threshold at tt, 2.78% at ss_hot, 1.22% at ss_cold, 1.10% at ff_cold, 4.97% at ff_hot and 6.31% at ff_hot_low, and the leak moves the ramp the way the step does, so it makes the replica fast where it is large. Its source is the upper output, which starts 200 mV above vref: at ff_hot_low its PMOS cascode has 0.17 V across it against a vdsat of 0.19 V and a gds of 280 uS, against 0.29 V and 49 uS at tt. With the step, the leak works over part of the window. The model bench gives the filter's own cutoff shift from the OTA's finite gain and excess phase (`make codes` on the circuits of commit 6ab684a): -1.08% at tt, -1.20% at ss_hot, -0.66% at ss_cold, -1.47% at ff_cold, -2.63% at ff_hot and -2.66% at ff_hot_low. The replica does not follow that shift, and its leak moves the calibrated cutoff the same way, so the two add: the shift's 1.6% against tt and about a third of the leak's excess account for ff_hot's -2.3% and ff_hot_low's -3.2% against tt. Within a corner, the replica's ramp error less the filter's cutoff error falls by about 0.1% a code (`ramp` bench, tt from code 16 to 20 and ss_hot from 16 to 26), which the spread of held codes (14 at ff_cold to 27 at ss_hot) turns into about 0.7% either way. About +1.3% at ss_hot and -1.4% at ff_cold against tt remain that none of these three explains. The chopper's transition costs 2.1 to 2.4% of the ramp at tt, ss_hot and ff_hot_low alike (chop held low), so it is not the chopper, and the replica's junctions are not it either: without them the ramp runs 3.7 to 4.7% faster at those corners, which widens the spread.

Five changes to the replica's upper stack were tried on the zero-step leak (tt and ff_hot_low): a wider cascode-bias diode, 4.05 um in place of 2.7 um (2.21% and 5.97%), loads of 96/0.75 for a lower vdsat (1.83% and 9.60%), both (2.17% and 6.59%), chopper switches of twice the width in the load branch (1.37% and 5.84%), and those with the wider diode (1.97% and 5.21%). The load and the cascode share 0.64 V at 1.7 V with the output at 1.1 V, and what one gains the other loses, so none was kept. A ramp that starts at half the threshold and ends at minus half, with the comparator auto-zeroed on the opposite taps, would halve each output's swing and make the leak cancel over the window; it needs two more ladder taps and a reference for the comparator, and was not built in this change. A scratch ramp deck with ideal quarter-threshold sources as the precharge taps estimates it: the replica's ramp error less the filter's cutoff error at code 16 spreads over 2.72% of the six corners (-3.20% at ss_cold to -0.48% at ff_hot_low), against 3.54% (-1.93% at ss_cold to +1.61% at ff_hot_low) with the present replica, so it would take out the fast, hot corners' excess but leave the slow corners about 2.5% slow, and that change alone would not bring the row within 1%. Both rows stay listed.
