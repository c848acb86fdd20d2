# Soutra datasheet

Soutra is a fully balanced second-order Butterworth gm-C lowpass with a 40 MHz cutoff that calibrates itself at start-up against a 50 MHz clock. It is built on SKY130 with the 1.8 V MOS devices, `cap_mim_m3_1` and `res_high_po`, and runs from 1.7 to 1.9 V at -40 to 85 C. Its four integrators are one drawn cell, and every figure of the whole circuit below simulates that cell's extracted netlist (capacitance only). The bias, DAC, ladder, replica and comparator are schematics with estimated wire loads.

## Performance

Figures from the `.ci/run` of commit efe47b4 on a clean clone (the whole circuit's sign-off ended `SIGNOFF OPEN`, every miss listed in `signoff/pending`). The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, high R and C), ss_cold (1.7 V, -40 C, high R and C), ff_cold (1.9 V, -40 C, low R and C), ff_hot (1.7 V, 85 C, high R and C) and ff_hot_low (1.7 V, 85 C, low R and C), the worst crossing of `make crossings`. The cutoff misses 38 to 42 MHz at ss_cold and ff_hot_low, and the 40 MHz tone misses its limit at ff_hot_low.

| Parameter | Condition | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot_low | Limit |
|---|---|---|---|---|---|---|---|---|
| Held code |  | 16 | 23 | 23 | 9 | 21 | 11 |  |
| Cutoff after calibration (MHz) | held code | 39.92 | 40.80 | 42.05 | 38.95 | 38.09 | 37.63 | 38 to 42 |
| Cutoff at code 16 (MHz) | uncalibrated | 39.92 | 34.56 | 35.52 | 46.38 | 33.45 | 42.46 | reported |
| 40 MHz tone against 5 MHz tone (dB) | two tones of 100 mVppd | -3.05 | -2.86 | -2.63 | -3.26 | -3.47 | -3.62 | -3.478 to -2.606 |
| Magnitude error from Butterworth (dB) | up to the cutoff | 0.029 | 0.005 | 0.003 | 0.059 | 0.065 | 0.049 | at most 0.5 |
| HD3 (dBc) | 5 MHz, 200 mVppd output | -60.3 | -61.1 | -56.4 | -52.8 | -57.4 | -56.4 | at most -40 |
| Common-mode gain (dB) | DC to 100 MHz | -36.7 | -32.3 | -44.2 | -47.7 | -25.6 | -23.3 | at most -20 |
| Output noise (uVrms, .noise estimate) | 100 kHz to 100 MHz | 293 | 273 | 239 | 331 | 285 | 349 | at most 400 (tt, ss_hot) |
| Supply power (mW) | after calibration | 2.64 | 2.72 | 2.14 | 2.51 | 3.14 | 2.80 | at most 5.5 (tt) |
| Calibration time (clock cycles) | reset release to done | 52 | 52 | 52 | 52 | 52 | 52 | at most 64 |
| Replica tracking (%) | `ramp` bench, against the filter's 40 MHz code | -2.47 | 1.53 | 2.90 | -2.49 | -4.56 | -5.04 | -1 to 1 (own row) |

Over the ten fixed-seed mismatch samples of that run at tt the calibrated cutoff lies between 38.05 and 40.86 MHz, with a sigma of 0.98 MHz.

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
| Replica | precharged difference against the threshold (%) | 0.166 | 0.189 | 0.177 | 0.269 | 0.179 | 0.159 |
| Ladder | threshold (mV) | 398.0 | 398.0 | 397.7 | 397.9 | 398.7 | 397.8 |
| Comparator | decision after the ramp, rising (ns) | 12.9 | 11.6 | 8.2 | 13.5 | 10.9 | 10.9 |
| Comparator | decision after the ramp, falling (ns) | 21.5 | 23.8 | 20.7 | 18.9 | 21.7 | 21.7 |

## Drawn integrator

The integrator (OTA with its CMFF pair, CMFB amplifier, neutralising capacitors and four 4.5 um MIM unit plates a side) is drawn by `layout/integrator.py` in 58.52 x 63.34 um (3707 um2). The input pair, the CMFF pairs, the NMOS cascodes, the PMOS loads with their cascodes and the CMFB pairs are common-centroid rows with end dummies. The integrating plates sit in one row, PNNP NPPN. The triode pairs, the CMFB tails and the CMFB mirror are single fingers, drawn mirror-symmetric with end dummies, because splitting them would move them out of the model bin that the replica matches.

![Drawn integrator](integrator.png)

The drawn integrator's own configuration (`signoff/integrator.toml`) passed whole in the same run (`SIGNOFF PASS`): no DRC error in KLayout's deck or Magic's full rules, an LVS match of 35 devices and 11 ports, 457 fF of extracted wiring, and a CMFB phase margin of 80.5 to 83.7 degrees on the extracted cell driving the filter's output node at the five locked corners. Extraction gives node a about 73 fF and each output about 57 fF of wiring.

## Crossings and mismatch

The calibrate bench at the four crossings of the supply, temperature and passive ranges that the locked corners leave out (`make crossings`, run on the circuits of commit 20c47e3, which the later commits do not change):

| Process, supply, temperature | R and C | Held code | Calibrated cutoff (MHz) | 40 MHz tone (dB) | First cut (MHz) |
|---|---|---|---|---|---|
| ss, 1.7 V, -40 C | low | 12 | 41.17 | -2.78 | 42.40 |
| ss, 1.7 V, 85 C | low | 13 | 40.95 | -2.82 | 41.70 |
| ff, 1.9 V, -40 C | high | 18 | 38.61 | -3.33 | 37.48 |
| ff, 1.7 V, 85 C | low | 11 | 37.63 | -3.62 | 39.00 |

The last crossing misses 38 MHz and is worse than the locked corners, so it is a corner of `signoff/soutra.toml` (ff_hot_low). The first cut's column is the review's run of commit e5cb93e.

`make mismatch` runs the calibrate bench over fixed-seed mismatch samples (on the circuits of commit 4c5dc88, the same as efe47b4's): thirty at tt and ten at ff_hot_low, the worst crossing.

| Corner | Samples | Calibrated cutoff (MHz) | Mean (MHz) | Sigma (MHz) | Within 38 to 42 MHz | Within 39 to 41 MHz |
|---|---|---|---|---|---|---|
| tt | 30 | 36.78 to 40.86 | 39.21 | 1.09 | 26 | 17 |
| ff_hot_low | 10 | 36.89 to 39.80 | 38.21 | 0.96 | 6 | 3 |

Four samples at tt miss 38 MHz, and the samples sit on average 1.8% below the nominal 39.92 MHz. The code step alone (about 2.7% of gm) gives a sigma of about 0.3 MHz. Both misses stand in `signoff/pending`.

## Curves

The response at the held code and at code 16, with the common-mode gain, from the calibrate bench at tt:

![Frequency response](response.png)

The calibration transient at tt: the code during the search, `done`, and the differential input and output with the 5 MHz and 40 MHz tones:

![Calibration](calibration.png)

Both plots come from the calibrate run at tt of the `.ci/run` of efe47b4, drawn by `python3 -m soutra.plots FOLDER --label LABEL --out doc` (the plot script needs matplotlib, which CI does not install).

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

The search runs once after pd falls and rst_n rises. The logic leaves reset through a two-flop synchroniser, and `done` rises on the 52nd clock edge after reset release. The replica, comparator and ladder draw current only while `cal_en` is high. The replica's own tuning line stays on after done (about 53 uA), because switching it off disturbs the gate line that every DAC array shares. The code holds until the next reset. The DAC takes its unit current from a loop that holds a fixed gm, so the uncalibrated cutoff moves mostly with the MIM corner, and the calibration corrects that and the remaining spread. Every capacitor that sets a time constant is built from one 4.5 um MIM plate, and the replica's fixed share of C_rep equals the filter's, so the MIM corner moves the replica and the filter alike. The ladder's levels are a ratio of vref.

The replica does not yet track the filter over the transistor corners. It runs about 5% slow against the filter at ss_cold and about 2% fast at ff_hot, so the calibrated cutoff misses 38 to 42 MHz at ss_cold and at ff_hot_low. `signoff/pending` carries these rows.

## Stability and start-up

Every feedback loop is broken in its bench and its phase margin read at the unity-gain frequency; the start-up bench switches pd with the supply up and ramps the supply from zero in 1 us and in 20 ns. Figures from the same run:

| Loop | tt | ss_hot | ss_cold | ff_cold | ff_hot | ff_hot_low | Limit |
|---|---|---|---|---|---|---|---|
| Filter CMFB, worst node (deg) | 55.9 | 60.7 | 59.1 | 51.8 | 58.9 | 55.6 | at least 45 |
| Replica CMFB in the window (deg) | 61.1 | 69.2 | 70.9 | 53.8 | 61.1 | 53.9 | at least 45 |
| Ladder reference loop (deg) | 63.1 | 62.6 | 58.2 | 62.4 | 60.3 | 65.5 | at least 45 (own row) |
| Ladder threshold settled to 0.1% after cal_en (ns) | 133 | 142 | 160 | 125 | 127 | 116 | at most 240 (own row) |
| vtune and vtuner within 1% after pd or a supply ramp (ns) | 237 | 302 | 224 | 183 | 267 | 266 | at most 1280 |


## Noise

The noise figure is an estimate from `.noise` at the held code with the clock stopped, because ngspice has no periodic noise analysis and its devices are silent in a transient. It includes the 50 ohm sources.
