# Soutra datasheet

Soutra is a fully balanced second-order Butterworth gm-C lowpass with a 40 MHz cutoff that calibrates itself at start-up against a 50 MHz clock. It is built on SKY130 with the 1.8 V MOS devices, `cap_mim_m3_1` and `res_high_po`, and runs from 1.7 to 1.9 V at -40 to 85 C. Every figure below is from transistor-level schematics with estimated wire loads. No layout has been drawn or extracted yet.

## Performance

Figures from the `.ci/run` of commit ba3ed89 on a clean clone, 2026-12-25 (the run of e4a3518 gave the same figures). The corners are tt (1.8 V, 27 C), ss_hot (1.7 V, 85 C, high R and C), ss_cold (1.7 V, -40 C, high R and C) and ff_cold (1.9 V, -40 C, low R and C).

| Parameter | Condition | tt | ss_hot | ss_cold | ff_cold | Limit |
|---|---|---|---|---|---|---|
| Cutoff after calibration (MHz) | held code | 39.18 | 39.46 | 40.31 | 40.40 | 38 to 42 |
| Cutoff at code 16 (MHz) | uncalibrated | 40.23 | 35.85 | 36.53 | 45.70 | reported |
| Held code | | 15 | 20 | 20 | 11 | |
| 40 MHz tone against 5 MHz tone (dB) | two tones of 100 mVppd | -3.21 | -3.15 | -2.98 | -2.93 | -3.478 to -2.606 |
| Magnitude error from Butterworth (dB) | up to the cutoff | 0.010 | 0.006 | 0.027 | 0.034 | at most 0.5 |
| HD3 (dBc) | 5 MHz, 200 mVppd output | -60.2 | -61.4 | -56.2 | -53.4 | at most -40 |
| Common-mode gain (dB) | DC to 100 MHz | -36.7 | -32.7 | -47.3 | -44.7 | at most -20 |
| Output noise (uVrms) | 100 kHz to 100 MHz | 289 | 272 | 243 | 313 | at most 400 (tt, ss_hot) |
| Supply power (mW) | after calibration | 2.59 | 2.61 | 2.06 | 2.55 | at most 5.5 (tt) |
| Calibration time (clock cycles) | reset release to done | 52 | 52 | 52 | 52 | at most 64 |
| CMFB phase margin (deg) | v1 loops broken together, and v2 | 53.1 | 57.8 | 58.4 | 48.7 | at least 45 |

Over ten fixed-seed mismatch samples at tt the calibrated cutoff lies between 38.32 and 40.37 MHz.

Block figures from the same run:

| Block | Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| OTA | gm per half at code 16 (uS) | 347.5 | 344.7 | 343.6 | 350.0 |
| OTA | DC gain (dB) | 43.9 | 42.6 | 46.6 | 44.0 |
| OTA | excess phase at 40 MHz (deg) | 0.37 | 0.37 | 0.30 | 0.37 |
| OTA | HD3 at ±50 mV per side (dBc) | -53.2 | -55.5 | -48.5 | -49.4 |
| DAC | gm(0) and gm(31) against 355 uS | 0.643, 1.382 | 0.657, 1.351 | 0.629, 1.371 | 0.616, 1.432 |
| DAC | target code, largest step near it (%) | 16.8, 2.9 | 22.3, 2.5 | 22.1, 2.6 | 11.5, 2.8 |
| DAC | vtune at code 31 (V) | 1.09 | 1.23 | 1.02 | 0.99 |
| Replica | precharge against the ladder threshold (%) | -0.005 | -0.019 | | |
| Comparator | decision after the ramp, rising and falling (ns) | 12.9, 21.5 | 11.6, 23.8 | 8.2, 20.7 | 13.5, 18.9 |

The OTA's gain is below the plan's 56 dB, and the replica's zero-step drift (sigma 0.93% over ten samples) is above its 0.25% aim. Both are open items.

## Curves

The response at the held code and at code 16, with the common-mode gain, from the calibrate bench at tt:

![Frequency response](response.png)

The calibration transient at tt: the code during the search, `done`, and the differential input and output with the 5 MHz and 40 MHz tones:

![Calibration](calibration.png)

Both plots come from the calibrate run at tt of the `.ci/run` of e4a3518, drawn by `python3 -m soutra.plots FOLDER --label LABEL` (the plot script needs matplotlib, which CI does not install).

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

The search runs once after pd falls and rst_n rises together. It takes 52 clock periods, draws the replica, comparator and ladder only while `cal_en` is high, and then holds the code until the next reset. The code is monotonic in gm, and the DAC spans gm(0) = 0.64 and gm(31) = 1.38 of the 355 uS target at tt. The DAC takes its unit current from a loop that holds a fixed gm, so the uncalibrated cutoff at code 16 moves only about ±4% over process and temperature, and the calibration corrects the MIM corner and the remaining spread.

## Noise

The noise figure is an estimate from `.noise` at the held code with the clock stopped, because ngspice has no periodic noise analysis and its devices are silent in a transient. It includes the 50 ohm sources.
