# OTA gain, attempt 2: longer PMOS loads and cascodes

PMOS loads of L 1 and cascodes of L 2, with vcp from a 1.2 um diode in the bias cell, gave 56.4, 51.0, 59.7, 57.4 and 45.4 dB at tt, ss_hot, ss_cold, ff_cold and ff_hot (scratch copies of the `integrator` bench on the schematics). The larger gates on node A and the cascode sources made the v1 loop of the `cmfb` bench unstable at tt, and ff_hot stayed 10 dB short, because the load and cascode share 0.8 V at 1.7 V. Not kept.
