Design review
=============

The plan was reviewed twice before and during the first cut. The first review found six faults (R1 to R6), which the plan fixed before any design work. A second review of the plan found four more cases (S1 to S4), each worked through by hand and then checked here with the shortest simulation that shows it. Figures come from the ``.ci/run`` of commit ba3ed89 on a clean clone on 2026-12-25 (the run of e4a3518 gave the same figures), except where a row says otherwise. The table gives the failing case, its severity, the fix, and the bench or run that covers it. Figures name the bench and corner that made them; every figure is from schematics with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - R1
     - A replica precharge of one period through a 10 kohm tap stops 6% short at tt and 11% at ss, and the search then sets the cutoff to 37.6 and 35.5 MHz.
     - blocks cutoff
     - Precharge for three periods from the code change. The taps were also cut to 2 kohm (S1), so the residual is far below the budget.
     - ``precharge`` bench, row ``replica_precharge``: -0.005% at tt and -0.019% at ss_hot, within 0.2%. Met.
   * - R2
     - The replica's own offset current integrates with the step (several mV at its input, 2.5% of cutoff per mV).
     - blocks cutoff_mismatch
     - Input and output chopper swapped at the falling edge inside the window; the capacitors are isolated after the window.
     - ``drift`` bench over ten samples at tt, row ``replica_drift``: sigma 0.93% over ten samples, against 0.25%. Still open, and listed. The chopper cancels the input and load offsets, but not the NMOS cascode offsets or the output conductance at 200 mV swing; four chopper arrangements gave 0.85% to 1.15%, and auto-zeroing each half is not tried yet. The cutoff over the same ten samples lies between 38.32 and 40.37 MHz (row ``cutoff_mismatch``, met).
   * - R3
     - Three CMFB loops close on v1, so breaking one leaves a gain that never reaches 0 dB, and benching one cell measures a third of the loop gain.
     - blocks cmfb_pm
     - The ``cmfb`` deck breaks the three v1 CMFB outputs together in current mode, fed from one test source, and fails when a loop has no 0 dB crossing.
     - ``cmfb`` deck at every corner, row ``cmfb_pm``: 53.1, 57.8, 58.4 and 48.7 degrees at tt, ss_hot, ss_cold and ff_cold. Met, but the plan's 60-degree aim is missed at every corner. The planted fault ``cmfb_single_break`` breaks only OTA1's loop; ``signoff run signoff/soutra.toml --only faults`` caught it at all four corners, where the deck found no crossing and gave no figure.
   * - R4
     - 0.96 mA for four OTAs cannot make 355 uS, and raising the current lets vtune starve the DAC cascode at ss_hot.
     - blocks cutoff at tt and ss_hot
     - The triode-degenerated half reaches gm/I of about 3.9 /V, so 355 uS needs about 90 uA a half. The triode devices were widened to W6 to keep vtune low.
     - ``tuning`` bench, rows ``tuning_low``, ``tuning_high``, ``vtune_headroom``, ``dac_headroom``: gm(0) 0.643 and gm(31) 1.382 of 355 uS at tt; vtune at code 31 is 1.23 V at ss_hot, with 62.7 mV of cascode margin; power after calibration 2.59 mW at tt (row ``power``). Met.
   * - R5
     - Unbudgeted cutoff terms (fixed 0.3 pF load, finite gain, truncation centring, large-signal gm, ladder ratio, step edges) reach -4.5% at ff_cold.
     - costs margin on cutoff
     - C_rep carries a MOS share for the non-MIM capacitance; the ladder ratio is 10:2 units (5.0, -0.5% against 201/40) and its error is trimmed into C_rep; the step returns through one ladder unit; the half-unit offset comes from a separate vtuner generator (S2).
     - ``calibrate`` at every corner, row ``cutoff``: 39.18, 39.46, 40.31 and 40.40 MHz at tt, ss_hot, ss_cold and ff_cold. Met, and inside the 2.5% stretch too. The OTA gain stays short of 56 dB (S4), and no deck yet compares the filter with the replica at the cap corners at one code.
   * - R6
     - The CI estimate left out faults, the build and a 2-core machine.
     - costs CI time
     - Every bench fixes its maximum time step; the calibrate bench prints its CPU time.
     - One calibrate run takes 149 to 155 s of ngspice CPU per corner; the whole ``.ci/run`` took 333 s of wall time on 8 cores. The run on two cores is not made yet.
   * - S1
     - The replica's offset current flows through the precharge taps while the output chopper is closed, so the ramp starts off its 402 mV.
     - blocks cutoff at corners
     - Held, and worse than predicted: with the OTA on the capacitors during precharge, even 2 kohm taps gave -9.1% at tt and -59% at ss_cold, because the common-mode and output-conductance currents flow too. The ladder is 2 kohm a tap, fed with 100 uA during calibration only, and the OTA is isolated from the capacitors during precharge while its own outputs are preset to the taps through separate gates.
     - Fixed. ``precharge`` bench (row ``replica_precharge``).
   * - S2
     - With one vtune line, a half-unit current taken from the replica cannot lower its gm, so truncation is not centred.
     - costs 1.5% of cutoff margin
     - The DAC has a second Vtune generator for the replica, fed by a copy of I_tune less half an LSB.
     - Fixed. ``ip/dac.spice``; ``calibrate`` at every corner.
   * - S3
     - At ss and -40 C with low MIM, the target gm lies below code 0; at ff, 85 C with high MIM it lies above code 31.
     - blocks cutoff at crossings
     - Held: with a fixed DAC current, gm at code 0 was 0.948 of 355 uS at ss, -40 C, low MIM, and gm at code 31 was 1.047 at ff, 85 C, 1.7 V, high MIM. The DAC now takes its unit current from a loop that holds a fixed gm (two quarter-scale generator copies 90 mV apart on one triode gate), and above code 15 each LSB adds a quarter unit, so the steps stay under 3%.
     - Fixed. ``tuning`` bench at the four corners (rows ``tuning_target``, ``tuning_step``), and once outside CI, by ``signoff sim`` of the same bench at commit e4a3518 on a scratch configuration, at the four cap crossings (ss_cold and ss_hot with low MIM, ff at 85 C 1.7 V and ff_cold with high MIM): the targets land at codes 12.0, 11.5, 22.0 and 20.9, and the largest step within two codes of them is 2.83%.
   * - S4
     - Without an NMOS cascode the OTA's gain stays near 35 to 40 dB, and the cutoff falls by 2.5/A0.
     - costs cutoff margin over corners
     - An lvt NMOS cascode was added to the OTA, its CMFF pair, the Vtune generators and the replica. The gain is now 43 to 46 dB, still short of 56 dB, because the bias leaves the input drain about 0.36 V and the PMOS load about 0.3 V.
     - Still open. ``integrator`` bench, row ``ota_gain`` (listed in the open items): 43.9, 42.6, 46.6 and 44.0 dB at tt, ss_hot, ss_cold and ff_cold.
