Design review
=============

The plan was reviewed twice before and during the first cut. The first review found six faults (R1 to R6), which the plan fixed before any design work. A second review of the plan found four more cases (S1 to S4), each worked through by hand and then checked here with the shortest simulation that shows it. Figures come from the ``.ci/run`` of commit ba3ed89 on a clean clone on 2026-12-25 (the run of e4a3518 gave the same figures), except where a row says otherwise. They record the first cut as it was reviewed; the same benches' figures for the present circuits are in the README and the datasheet, from the ``.ci/run`` of commit efe47b4. The table gives the failing case, its severity, the fix, and the bench or run that covers it. Figures name the bench and corner that made them; every figure is from schematics with estimated wire loads.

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

Review of the first cut
-----------------------

The first cut (commit e5cb93e) was reviewed by running it from a clean clone, by running the calibrate bench at the crossings of the specification's ranges, and by reading the netlists. Its findings (C1 to C5 in the plan's review) and the repairs asked for with them are listed below by number. Unless a row names another run, figures come from the ``.ci/run`` of commit cdec7f1 on a clean clone, with the integrator drawn and extracted (capacitance only) and every other block a schematic with estimated wire loads. Scratch decks are ngspice runs outside CI on copies of the benches, with one parameter or device changed.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 1
     - The calibrated cutoff followed the passive corner, about 5% from high to low R and C (C1). Scratch decks at tt with one passive corner moved at a time showed the MIM corner alone moving the replica against the filter by 2.75% and -4.55%, and the comparator's gates making about half of C_rep. Once the passives tracked, the transistor corners showed: the replica ran 4.9% slow at ss_cold and 2.2% fast at ff_hot against tt, and the whole circuit read the replica about 2.7% slower than the ``ramp`` bench.
     - blocks ``cutoff``, ``function``
     - Passives: the comparator joins the replica's capacitors only after the ramp; C1, C2 and C_rep are built from one 4.5 um unit plate, with a MOS capacitor for C_rep's fixed share; the ladder's levels come from a loop that holds vref across 22.5 of its own units. Transistor corners: the ramp runs two periods around the one-period step, so the input's delay at both step edges stays inside it (new logic output ``win``); a common-mode servo holds the filter's nodes at vref, because each integrator's CMFB missed vref by -10 to +10 mV and gm moves 0.12% per mV; the first trial waits until vtuner has settled (19 periods); the replica's step and chop gates have local drivers, and its cascodes are longer and wider for headroom at ff_hot. ``doc/notes.md`` gives each step with its scratch runs.
     - Rows ``cutoff`` (39.21 to 40.46 MHz over the six corners) and ``function`` (-3.21 to -2.92 dB), met. Row ``tracking`` (``ramp`` bench): 0.01, 0.18, 0.81, 0.22, -2.18 and -0.30% at tt, ss_hot, ss_cold, ff_cold, ff_hot and ff_hot_low; ff_hot is open and listed with its attempts.
   * - 2
     - Three of five crossings missed 38 to 42 MHz (C1).
     - blocks ``cutoff`` at the crossings
     - ``make crossings`` runs the calibrate bench at the four crossings left out of CI; ff_hot is a locked corner and ff_hot_low, the worst crossing on commit 20c47e3, a corner of the configuration.
     - ``make crossings`` on commit cdec7f1: 41.16, 40.44, 39.57 and 39.99 MHz (first cut 42.40, 41.70, 37.48 and 39.00), all met. The target still exits with an error, because ``signoff sim`` judges the tt-only row ``cutoff_centre`` at the crossings; listed as a tool item.
   * - 3
     - The calibrated cutoff's mismatch sigma was about 2% at tt, with tt at -2% (C2).
     - blocks ``cutoff_mismatch`` at three sigma
     - Per-device gate shifts found the replica's lvt PMOS loads and cascodes largest, with the loads at the edge of triode. vcp is lower, the replica's loads are larger, and the calibration is centred at tt on the whole circuit.
     - Rows ``cutoff_centre`` (40.17 MHz at tt, met), ``cutoff_mismatch`` (37.98 to 41.25 MHz over ten samples, one sample 0.02 MHz low), ``cutoff_spread`` (0.91 MHz against 0.4 MHz, open) and ``replica_drift`` (0.40% against 0.25%, open). ``cutoff_mismatch`` is met since rows 11 and 12 below.
   * - 4
     - Nothing showed the start-up of the self-biased reference loop, nor the stability of the replica's CMFB (C3, C4).
     - shows start-up and stability
     - A ``startup`` bench from pd and from supply ramps of 1 us and 20 ns, and a ``replica`` bench that breaks the replica's CMFB in current mode at node a inside the window. The new servo loop has its own bench, ``cmservo``, broken at the sensing integrator's CMFB reference.
     - Rows ``startup`` (195 to 314 ns against 1280 ns), ``replica_cmfb_pm`` (55.2 to 72.2 degrees) and ``servo_pm`` (85.3 to 87.0 degrees), met at every corner.
   * - 5
     - The logic released its reset on the clock's edge only by chance, the ``cmfb`` deck copied the filter level, and ``ip/dac.py`` used one-letter constants.
     - cosmetic, costs upkeep
     - A two-flop reset synchroniser; the ``cmfb`` deck takes the filter from ``ip/filter.spice``; whole-word names in the generator, which types out the same netlist.
     - ``calibrate`` (row ``done``, 59 cycles at every corner with the new timing); ``cmfb`` at every corner.
   * - 6
     - The replica's capacitive-sense CMFB rang at about 310 MHz inside the window at ff_cold, about 13 degrees of margin (C3).
     - blocks stability
     - Ten unit plates on the sense node take the sense ratio from 0.79 to 0.34. PMOS cascodes of 128/2, tried for tracking, put a pole near 100 MHz into this loop (-12 degrees at ff_cold) and were not kept.
     - Row ``replica_cmfb_pm`` at every corner, 55.2 degrees at worst (ff_hot_low).
   * - 7
     - The replica's tuning array and generator stay on after done (C5).
     - costs about 0.1 mW
     - Three ways of switching them off each disturbed vp, the gate line that the reference loop and every array share, by up to 8%, or left vtune 3% low after a restart by rst_n. They stay on, and the documents say so.
     - Row ``power`` (3.22 mW at tt, with the common-mode servo's fifth integrator); ``doc/notes.md`` records the attempts. The path is gone since row 11, which runs the replica on vtune.
   * - 8
     - ``replica_precharge`` was judged only at tt and ss_hot (C5).
     - hides a failure
     - The row holds at every corner, and the bench opens its window fifteen periods after cal_en, as the logic does.
     - Row ``replica_precharge``: 0.07 to 0.18% at three corners, 0.26 to 0.33% at ff_cold, ff_hot and ff_hot_low against 0.2%, open and listed.
   * - 9
     - The documents quoted a run whose logic had since changed.
     - misleads a user
     - Every figure now names its run.
     - README, datasheet and this table.
   * - 10
     - The filter's CMFB margin was 48.7 degrees at ff_cold, and ff_hot was not run.
     - thin stability margin
     - The lower vcp raised the margin, and the ``cmfb`` deck now checks the loop's sign by its lead at 1 MHz, because the v2 loop's gain rose so much that its lag passed 90 degrees there.
     - Row ``cmfb_pm`` at every corner, 53.5 degrees at worst (ff_cold).

Review of the calibration's mismatch
------------------------------------

These findings came from mismatch draws of the calibrated circuit, after the first cut's repairs. They change the architecture of the plan in two places: the replica runs on the filter's own tuning line, with the search centred by a ratio in its capacitor instead of a half-unit current, and the common-mode servo senses three integrators. Figures come from the ``.ci/run`` of commit b3e2a15 on a clean clone, except where a row names another run. Scratch decks keep every device of a bench and switch one group's mismatch off with the kit's ``mult``; the in-situ decks instantiate the analog top first, as the calibrate decks do, so they keep a sample's draws.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - 11
     - The replica ran on its own DAC array and generator (vtuner), which carried half an LSB less current to centre the search. On scratch ramp decks at tt (eight seeds) their mismatch alone moved the replica against the filter with a sigma of 1.36%, the largest term found.
     - blocks ``cutoff_mismatch``
     - The replica runs on vtune, and its capacitor is half a code larger (trim plates of 3.55 um from 2.9 um). A ratio centres exactly at one code only; between the held codes 11 and 22 half a step is 1.0 to 1.3% against the 1.17% at code 16. The ``ramp`` bench reads the replica's crossing less half a code.
     - Row ``tracking``: -0.01, 0.28, 0.76, 0.08, -2.43 and -0.30% at tt, ss_hot, ss_cold, ff_cold, ff_hot and ff_hot_low; ff_hot stays open. Row ``cutoff_centre``: 40.17 MHz. The vtuner path of row 7 is gone.
   * - 12
     - After row 11, one of CI's ten samples at tt calibrated to 42.78 MHz. The in-situ deck of that sample moved its tracking error from 4.83% to 3.10% with the servo's sensing integrator's mismatch off, and to 3.13% with the four filter integrators' off. The servo moves vrefc until the sensing integrator's outputs sit at vref, so that integrator's random common-mode offset (18 mV in that sample) moves every integrator of the filter and none of the replica.
     - blocks ``cutoff_mismatch``
     - Three sensing integrators share the servo's node, which divides the term by about 1.7, at about 1.1 mW.
     - Row ``cutoff_mismatch``: 38.08 to 41.46 MHz over the ten samples at tt, met. Row ``power``: 4.23 mW at tt, against 5.5 mW. ``make mismatch`` on commit 5aba5ba: 38.08 to 41.46 MHz over thirty samples at tt (sigma 0.73 MHz) and 38.16 to 41.34 MHz over ten at ff_hot_low, all within 38 to 42 MHz.
   * - 13
     - The comparator's input offset (1.89 mV sigma at tt, comparator bench, ten samples) acts on the residual after the capacitors share their charge with the comparator's inputs (about 0.68 of it), so it is worth about 0.8% of the cutoff. With the code step's truncation (0.78%) the two give about 0.45 MHz of sigma before any replica-to-filter term.
     - blocks ``cutoff_spread``
     - None yet. Larger input devices share the residual away in proportion to their area. An offset-cancelled comparator or a finer step is needed.
     - Row ``cutoff_spread``: 1.05 MHz over ten samples at tt against 0.4 MHz, open and listed with its attempts.
   * - 14
     - The tuning, integrator, ``cmfb`` and ``cmservo`` benches returned the reference current's 5 Mohm source resistance to ground, and the whole circuit to vdd. The bias carried about 1.8% less current in the block benches, whose gm at code 0 then read 0.649 of 355 uS against 0.661 in the whole circuit's condition. The model's first fit showed it (40 MHz code 16.58 against 15.85).
     - hides a failure
     - Every bench returns it to vdd.
     - Row ``tuning_low``: 0.661 at tt against at most 0.65, open and listed. Row ``model_agreement``: 0.11 to 2.40% over the six corners, met.


Review of the second landing
----------------------------

The circuit of commit 643212c met every row of the specification at six corners on the extracted integrators, but its calibrated cutoff spread with a sigma of 0.73 MHz over thirty samples and 1.05 MHz over CI's ten, and mean less three sigma of CI's ten was 36.65 MHz. The review ran the ``ramp`` and ``comparator`` benches over ten samples at tt and read the netlists with scratch decks at tt (D1 to D5 are the reviewer's findings). The fixes below were measured with the mismatch budget (``make budget``), which gives each term its own bench over ten fixed-seed samples at tt. Figures come from the runs that the last column names.

.. list-table::
   :header-rows: 1
   :widths: 5 28 12 25 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - D1
     - After the charge sharing the comparator's inputs float on the replica's capacitors, and its first stage's swing kicks back through the input devices' gate-drain capacitance, so each mV of offset cost about 3 mV at the capacitors. The ``comparator`` bench drove the inputs from a stiff source and could not show it. The ``sampler`` bench, which bisects the trip point at the capacitors as the logic uses it, measured 5.0 mV sigma (1.24% of the threshold) on the old comparator over ten samples at tt.
     - blocks ``cutoff_3sigma``, ``cutoff_spread``
     - The comparator is auto-zeroed while ``pre`` holds its inputs at vref: a resistor-loaded preamp of gain about 4.3, whose drains swing little and return at the trip point to where they sat during the auto-zero, offset storage on two unit plates a side, and a gain stage whose inputs close onto their own drains. A latch keeps it on the capacitors through the read.
     - Row ``comparator_trip`` (sampler bench, ten samples at tt, at most 0.15%): 0.047% over the ten samples of the CI run, met.
   * - D2
     - OTA3 takes its input from the output node, whose common mode was OTA4's own CMFB offset less the mean of the servo's three sensing integrators: 8.45 mV sigma, 1.18% of the cutoff over ten samples at tt (``cmoffset`` bench).
     - blocks ``cutoff_spread``
     - The servo senses the output node with a differential-difference pair of standard-Vt 8/2 devices and an lvt 8/8 mirror, and moves OTA4's CMFB reference only (a servo on all four references stuck after power-down). The three sensing integrators and their power are gone. The sensing adds 53 fF to each side of C2.
     - Row ``cm_offset`` (``cmoffset``, ten samples at tt, at most 0.2%): 0.219% over the ten samples of the CI run, open and listed (0.169% over the bench's own draws before the replica and comparator changed the device list). Row ``cm_start`` holds the start-up from power-down: 286 to 497 ns at the six corners, met.
   * - D3
     - The ladder's ratio rested on ten small res_high_po units with the step across two, 0.415% sigma of the ratio on the ``ladder`` bench and 0.95% of the calibrated cutoff on the tracking bench, over ten samples at tt.
     - costs margin on ``cutoff_spread``
     - Pieces of 5.73 by 5.81 um, the widest drawn width, since the kit's head term shrinks only with width; the threshold spans twenty units of two pieces and the step four, with end dummies. The ratio stays 5.0 and the taps keep 2 kohm and 400 ohm.
     - ``ladder`` bench, ten samples at tt: 0.145% (different draws). Tracking bench with the ladder's mismatch alone: 0.15%. Row ``ladder_pm``: 51.5 to 62.7 degrees at the six corners, met.
   * - D4
     - The old comparator's offset was mostly its PMOS mirror, and one falling decision after 6 mV took 29.75 ns against the 30 ns read.
     - costs margin
     - The auto-zero stores the mirror's offset with the preamp's, so the gain stage is sized for speed (low-Vt 8/1 mirror). The ``sampler`` bench times the decision at a quarter code step past the trip point.
     - Rows ``comparator_least_rise`` and ``comparator_least_fall`` at every corner: at most 3.4 ns rising and 4.5 ns falling at the six corners, against 30 ns, met. The old rows ``comparator_rise`` and ``comparator_fall`` give at most 2.6 and 3.1 ns.
   * - D5
     - The ``tuning`` bench took its capacitor-corner target from plates that the filter no longer has and left out its fixed share, about a code at the high capacitor corner.
     - bench aims at the wrong code
     - The target follows the filter's own 4.5 um plates and the model's fixed share at tt (13 plates and 477 fF on C1, 35 plates and 487 fF on C2). The high corner's factor is 1.104, not 1.131.
     - Rows ``tuning_target`` and ``tuning_step`` at every corner: the target lies between codes 13.6 and 23.2, and the largest step near it is 2.82% (ff_cold), met.
   * - D6
     - The ``ramp`` bench put the replica's tracking sigma at 3.47% over ten samples, above the calibrated cutoff's own 1.8 to 2.6%, so one of the two benches seemed to misstate the tracking.
     - blocks ``cutoff_3sigma``
     - The tracking bench of ``make budget`` measured the terms group by group on the ``ramp`` bench's circuit. On commit 643212c every group together gave 3.13%, and the filter's integrators 1.83% (1.51% from their one-finger triodes), the replica 1.47%, the ladder 0.95% and the sensing integrators and servo 0.65%. Fixes: triodes of two chains of two fingers (filter 0.78%), a full-scale replica (0.83%), the ladder (0.15%) and the servo on the output node (0.13%).
     - ``make budget`` against ``make mismatch``: the root-sum-square of the terms is 1.16% against the thirty samples' 1.05% (rough 90% bounds 0.82 to 1.28%), within them, and every group's mismatch at once gives 0.98% on the tracking bench, on the circuits of commit 6ab684a. The replica's term (0.72%) misses the plan's aim of 0.3%, and the thirty samples' sigma (0.42 MHz) misses ``cutoff_spread``; both are listed.
   * - D7
     - ``cutoff_mismatch`` passed on a sample 0.08 MHz inside 38 MHz, and mean less three sigma of CI's ten samples was 36.65 MHz.
     - blocks a release
     - Locked row ``cutoff_3sigma`` over the same ten samples. The terms above were fixed largest first.
     - Row ``cutoff_3sigma``: mean less and plus three sigma 39.04 to 41.32 MHz over the ten samples of the CI run (39.39 to 40.72 MHz, sigma 0.38 MHz), met. Row ``cutoff_spread``: 0.38 MHz, met. Over ``make mismatch``'s thirty samples at tt mean less and plus three sigma spans 39.04 to 41.56 MHz (sigma 0.42 MHz, which misses ``cutoff_spread``), and over its ten at ff_hot_low 37.55 to 39.99 MHz, below 38 MHz, because the replica's tracking (-2.83% there) pulls the mean to 38.77 MHz; both are listed.
   * - D8
     - ``make yield`` took the transistors' own calibrated sigma as an input, so it restated the thirty samples rather than predicting them.
     - model does not predict
     - ``make yield`` takes every term's sigma from ``make budget``'s values and the filter's spread at a fixed code from the tracking bench, and prints its sigma and yields beside the thirty samples of ``make mismatch``, with rough 90% bounds. A disagreement fails the target.
     - ``make yield``: predicted sigma 0.453 MHz against the thirty samples' 0.420 MHz (rough 90% bounds 0.329 to 0.511 MHz), and yields of 100% and 97.5% within 5% and 2.5% against 100% and 96.7%, all within the samples' bounds, on the circuits of commit 6ab684a. The means disagree (39.99 against 40.30 MHz, about four standard errors of the samples' mean); the target compares the sigma and the yields, not the means, so it exits without an error, and the means are listed and not refitted.
   * - D9
     - With exactly 20 uA into iref the DAC reached 1.338 of 355 uS at code 31.
     - misses ``tuning_high``
     - The benches' 5 Mohm is gone, and the cells are trimmed again.
     - Row ``tuning_high``: 1.357 at tt, CI run of commit 9053c9b.
