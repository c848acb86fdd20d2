# Soutra datasheet

Soutra is a fully balanced second-order Butterworth gm-C lowpass with a 40 MHz cutoff that calibrates itself at start-up against a 50 MHz clock. It is built on SKY130 with the 1.8 V MOS devices, `cap_mim_m3_1` and `res_high_po`, and runs from 1.7 to 1.9 V at -40 to 85 C. Every figure below is from transistor-level schematics with estimated wire loads. No layout has been drawn or extracted yet.

## Performance

PERFORMANCE

## Curves

The response at the held code and at code 16, with the common-mode gain, from the calibrate bench at tt:

![Frequency response](response.png)

The calibration transient at tt: the code during the search, `done`, and the differential input and output with the 5 MHz and 40 MHz tones:

![Calibration](calibration.png)

PLOT_RUN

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
