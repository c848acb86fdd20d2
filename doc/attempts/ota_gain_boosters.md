# OTA gain, attempt 3: boosted PMOS cascodes

A one-transistor booster on each PMOS cascode (5 uA each) gave 62.4 dB at tt and 61.8 dB at ss_hot. Its source-gate voltage sets the load's drain and moves from 0.26 V at ff_hot to 0.62 V at ss_cold, so no size brings ss_cold and ff_hot to 56 dB together: the closest gave 55.5 and 55.99 dB there, cut the v1 CMFB margin to 43.2 degrees at tt, and with any booster the v2 loop lags more than 90 degrees at 1 MHz (scratch copies of the `integrator` and `cmfb` benches on the schematics). Not kept. The row stays unmet: the OTA's gain is 39.4 to 51.2 dB over the six corners, lowest at ff_hot and ff_hot_low.
