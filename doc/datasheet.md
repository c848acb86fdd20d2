# Soutra datasheet

Soutra is a fully balanced second-order Butterworth gm-C lowpass with a 40 MHz cutoff that calibrates itself at start-up against a 50 MHz clock. It is built on SKY130 with the 1.8 V MOS devices, `cap_mim_m3_1` and `res_high_po`, and runs from 1.7 to 1.9 V at -40 to 85 C. Its four integrators are one drawn cell, and every figure of the whole circuit below simulates that cell's extracted netlist (capacitance only). The bias, DAC, ladder, replica and comparator are schematics with estimated wire loads.

## Performance

Figures from the `.ci/run` of commit cdec7f1 on a clean clone, on two cores (the whole circuit's sign-off ended `SIGNOFF OPEN`, every miss listed in `signoff/pending`). The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, high R and C), ss_cold (1.7 V, -40 C, high R and C), ff_cold (1.9 V, -40 C, low R and C), ff_hot (1.7 V, 85 C, high R and C) and ff_hot_low (1.7 V, 85 C, low R and C), the worst crossing of `make crossings` on commit 20c47e3. The cutoff and the 40 MHz tone meet their limits at every corner; the replica's tracking misses its own 1% row at ff_hot.

| Parameter | Condition | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot_low | Limit |
|---|---|---|---|---|---|---|---|---|
| Held code |  | 16 | 22 | 21 | 11 | 21 | 12 |  |
| Cutoff after calibration (MHz) | held code | 40.17 | 40.38 | 40.43 | 40.46 | 39.21 | 39.99 | 38 to 42 |
| Cutoff at code 16 (MHz) | uncalibrated | 40.17 | 34.93 | 35.66 | 46.04 | 34.62 | 43.88 | reported |
| 40 MHz tone against 5 MHz tone (dB) | two tones of 100 mVppd | -2.99 | -2.95 | -2.95 | -2.92 | -3.21 | -3.05 | -3.478 to -2.606 |
| Magnitude error from Butterworth (dB) | up to the cutoff | 0.050 | 0.023 | 0.017 | 0.082 | 0.029 | 0.085 | at most 0.5 |
| HD3 (dBc) | 5 MHz, 200 mVppd output | -60.6 | -61.1 | -56.6 | -53.0 | -57.9 | -57.0 | at most -40 |
| Common-mode gain (dB) | DC to 100 MHz | -36.1 | -32.2 | -43.6 | -44.1 | -24.6 | -22.0 | at most -20 |
| Output noise (uVrms, .noise estimate) | 100 kHz to 100 MHz | 296 | 276 | 247 | 332 | 284 | 340 | at most 400 (tt, ss_hot) |
| Supply power (mW) | after calibration | 3.22 | 3.28 | 2.57 | 3.13 | 3.72 | 3.34 | at most 5.5 (tt) |
| Calibration time (clock cycles) | reset release to done | 59 | 59 | 59 | 59 | 59 | 59 | at most 64 |
| Replica tracking (%) | `ramp` bench, against the filter's 40 MHz code | 0.01 | 0.18 | 0.81 | 0.22 | -2.18 | -0.30 | -1 to 1 (own row) |

Over the ten fixed-seed mismatch samples of that run at tt the calibrated cutoff lies between 37.98 and 41.25 MHz, with a sigma of 0.91 MHz; one sample misses 38 MHz by 0.02 MHz.

Block figures from the same run. The OTA figures are the extracted integrator's:

| Block | Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot_low |
|---|---|---|---|---|---|---|---|
| OTA | gm per half at code 16 (uS) | 350.2 | 347.1 | 347.8 | 353.6 | 346.8 | 346.8 |
| OTA | DC gain (dB) | 49.2 | 44.6 | 51.2 | 50.0 | 39.5 | 39.5 |
| OTA | excess phase at 40 MHz (deg) | 0.32 | 0.36 | 0.26 | 0.29 | 0.27 | 0.42 |
| OTA | HD3 at ±50 mV per side (dBc) | -53.3 | -55.5 | -48.6 | -49.4 | -54.5 | -54.5 |
| DAC | gm(0) against 355 uS | 0.649 | 0.662 | 0.638 | 0.623 | 0.648 | 0.648 |
| DAC | gm(31) against 355 uS | 1.392 | 1.360 | 1.386 | 1.445 | 1.376 | 1.376 |
| DAC | target code | 16.5 | 22.0 | 21.6 | 11.1 | 21.8 | 11.4 |
| DAC | largest step near the target (%) | 2.88 | 2.51 | 2.56 | 2.78 | 2.70 | 2.45 |
| DAC | vtune at code 31 (V) | 1.09 | 1.23 | 1.02 | 0.99 | 1.16 | 1.16 |
| Replica | precharged difference against the threshold (%) | 0.179 | 0.074 | 0.069 | 0.333 | 0.264 | 0.312 |
| Ladder | threshold (mV) | 398.0 | 398.0 | 397.7 | 397.9 | 398.7 | 397.8 |
| Comparator | decision after the ramp, rising (ns) | 12.9 | 11.6 | 8.2 | 13.5 | 10.9 | 10.9 |
| Comparator | decision after the ramp, falling (ns) | 21.5 | 23.8 | 20.7 | 18.9 | 21.7 | 21.7 |

## Drawn integrator

The integrator (OTA with its CMFF pair, CMFB amplifier, neutralising capacitors and four 4.5 um MIM unit plates a side) is drawn by `layout/integrator.py` in 58.52 x 63.34 um (3707 um2). The input pair, the CMFF pairs, the NMOS cascodes, the PMOS loads with their cascodes and the CMFB pairs are common-centroid rows with end dummies. The integrating plates sit in one row, PNNP NPPN. The triode pairs, the CMFB tails and the CMFB mirror are single fingers, drawn mirror-symmetric with end dummies, because splitting them would move them out of the model bin that the replica matches.

![Drawn integrator](integrator.png)

The drawn integrator's own configuration (`signoff/integrator.toml`) passed whole in the same run (`SIGNOFF PASS`): no DRC error in KLayout's deck or Magic's full rules, an LVS match of 35 devices and 11 ports, 457 fF of extracted wiring, and a CMFB phase margin of 80.5 to 83.7 degrees on the extracted cell driving the filter's output node at the five locked corners. Extraction gives node a about 73 fF and each output about 57 fF of wiring.

## Crossings and mismatch

The calibrate bench at the four crossings of the supply, temperature and passive ranges that the locked corners leave out (`make crossings`, run on commit cdec7f1):

| Process, supply, temperature | R and C | Held code | Calibrated cutoff (MHz) | 40 MHz tone (dB) | Commit 20c47e3 (MHz) | First cut (MHz) |
|---|---|---|---|---|---|---|
| ss, 1.7 V, -40 C | low | 12 | 41.16 | -2.78 | 41.17 | 42.40 |
| ss, 1.7 V, 85 C | low | 12 | 40.44 | -2.93 | 40.95 | 41.70 |
| ff, 1.9 V, -40 C | high | 19 | 39.57 | -3.12 | 38.61 | 37.48 |
| ff, 1.7 V, 85 C | low | 12 | 39.99 | -3.05 | 37.63 | 39.00 |

All four lie within 38 to 42 MHz. The last crossing missed 38 MHz on commit 20c47e3 and became a corner of `signoff/soutra.toml` (ff_hot_low). `make crossings` still exits with an error, because `signoff sim` judges the row `cutoff_centre`, which names tt alone, at the crossings too (41.16 MHz at ss_cold_low against 39.8 to 40.2 MHz); `signoff/pending` lists this as a tool item. The first cut's column is the review's run of commit e5cb93e.

`make mismatch` runs the calibrate bench over fixed-seed mismatch samples on commit cdec7f1: thirty at tt and ten at ff_hot_low.

| Corner | Samples | Calibrated cutoff (MHz) | Mean (MHz) | Sigma (MHz) | Within 38 to 42 MHz | Within 39 to 41 MHz | Commit 4c5dc88 (MHz) |
|---|---|---|---|---|---|---|---|
| tt | 30 | 37.91 to 41.25 | 39.55 | 0.98 | 28 | 19 | 36.78 to 40.86, 26 within |
| ff_hot_low | 10 | 38.04 to 41.27 | 39.96 | 1.03 | 10 | 7 | 36.89 to 39.80, 6 within |

Two samples at tt miss 38 MHz (37.91 and 37.98 MHz); the second is also one of the ten that CI runs. The code step alone (about 2.7% of gm) gives a sigma of about 0.3 MHz, and the search holds the code below the replica's crossing, so a sample whose replica reads about 2% slow against its filter lands a whole step low. The misses stand in `signoff/pending`.

## Curves

The response at the held code and at code 16, with the common-mode gain, from the calibrate bench at tt:

![Frequency response](response.png)

The calibration transient at tt: the code during the search, `done`, and the differential input and output with the 5 MHz and 40 MHz tones:

![Calibration](calibration.png)

Both plots come from the calibrate run at tt of the `.ci/run` of cdec7f1, drawn by `python3 -m soutra.plots FOLDER --label LABEL --out doc` (the plot script needs matplotlib, which CI does not install).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | -40 to 85 C |
| Input common mode | 0.9 V, from 50 ohm per side |
| Load | 0.3 pF per output side |
| Reference | vref 0.9 V, iref 20 uA into the pin |
| Clock | 50 MHz |

## Calibration

The search runs once after pd falls and rst_n rises. The logic leaves reset through a two-flop synchroniser, waits nineteen periods for the bias, the tuning reference loop and the common-mode loops, and then runs one trial of eight periods a bit; `done` rises on the 59th clock edge after reset release. In each trial the replica's capacitors precharge to vref ∓ 201 mV; on the falling clock edge before the step `pre` falls and `win` rises, the 80 mV step lasts one period from rising edge to rising edge, the chopper swaps at the falling edge inside it, and the ramp ends when `win` falls on the falling edge after it. The comparator joins the capacitors for the next period and is read 1.5 periods after the ramp. The replica, comparator and ladder draw current only while `cal_en` is high. The replica's own tuning line stays on after done (about 53 uA), because switching it off disturbs the gate line that every DAC array shares. The code holds until the next reset.

The DAC takes its unit current from a loop that holds a fixed gm, so the uncalibrated cutoff moves mostly with the MIM corner, and the calibration corrects that and the remaining spread. Every capacitor that sets a time constant is built from one 4.5 um MIM plate, and the replica's fixed share of C_rep equals the filter's, so the MIM corner moves the replica and the filter alike. The ladder's levels are a ratio of vref. A common-mode servo holds the filter's nodes within 5 mV of vref, where the replica's inputs sit, because the integrator's gm moves by about 0.12% for each mV of input common mode. The replica's ramp holds both edges of its step, so the time that its inputs take to follow the step is not lost from it.

The replica tracks the filter within 1% at five of the six corners (`ramp` bench); at ff_hot it runs 2.2% fast, and the calibrated cutoff there is 39.21 MHz. `signoff/pending` carries this row.

## Stability and start-up

Every feedback loop is broken in its bench and its phase margin read at the unity-gain frequency; the start-up bench switches pd with the supply up and ramps the supply from zero in 1 us and in 20 ns. Figures from the same run:

| Loop | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot_low | Limit |
|---|---|---|---|---|---|---|---|
| Filter CMFB, worst node (deg) | 57.3 | 61.8 | 60.7 | 53.5 | 59.1 | 55.4 | at least 45 |
| Replica CMFB in the window (deg) | 63.2 | 70.6 | 72.2 | 56.7 | 61.4 | 55.2 | at least 45 |
| Common-mode servo (deg) | 86.5 | 86.3 | 87.0 | 86.9 | 85.3 | 85.5 | at least 45 (own row) |
| Ladder reference loop (deg) | 63.1 | 62.6 | 58.2 | 62.4 | 60.3 | 65.5 | at least 45 (own row) |
| Ladder threshold settled to 0.1% after cal_en (ns) | 133 | 142 | 160 | 125 | 127 | 116 | at most 240 (own row) |
| vtune and vtuner within 1% after pd or a supply ramp (ns) | 250 | 314 | 244 | 195 | 277 | 277 | at most 1280 |


## Noise

The noise figure is an estimate from `.noise` at the held code with the clock stopped, because ngspice has no periodic noise analysis and its devices are silent in a transient. It includes the 50 ohm sources.
