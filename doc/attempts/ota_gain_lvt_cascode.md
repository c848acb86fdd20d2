# OTA gain, attempt 1: low-Vt NMOS cascode

The NMOS cascodes of the integrator were made low-Vt so that the input device's drain sits higher. The OTA's DC gain reached 43 to 46 dB over the corners (`integrator` bench on the schematic), against 56 dB. The PMOS load and its cascode set about 90% of the output conductance, so the NMOS side cannot reach the row. Kept, because it raised the gain by about 3 dB.
