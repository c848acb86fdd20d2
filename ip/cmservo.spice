* Common-mode servo
* Each integrator's CMFB holds its outputs near its reference, but misses it by -10 to +10 mV
* over the corners, by the current that the CMFF copy at node a's voltage and the outputs at
* vref share unequally through the OTA's output conductance. The integrator's gm falls by about
* 0.12% for each mV of input common mode, so the filter's gm moved against the replica's, whose
* inputs sit at vref. A fifth integrator in the damping connection, inputs on its own outputs,
* (cmsense) makes the same error. This amplifier moves the CMFB reference of all five (vrefc)
* until that integrator's outputs sit at vref, and the filter's nodes follow.
* error amplifier, 5 uA tail (a quarter reference unit)
.subckt cmservo vdd vss vref cm vbn pd vrefc
* vref on the diode side and the sensed node on the output side, so a high common mode pulls
* vrefc down. The low-Vt pair leaves the tail about 0.2 V at 0.9 V inputs. Its 4 x 2 um gates are
* twice the CMFB pairs' area, for a smaller random offset than the error that the loop removes.
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1 d1 vref t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vrefc cm t vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vrefc d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dominant pole on vrefc
* About 2 pF of gate puts the loop's crossover near 3 MHz, well below the sensing integrator's own
* CMFB loop, so the servo loop has one dominant pole.
xmcc vss vrefc vss vss sky130_fd_pr__nfet_01v8 w=15 l=15 ad=4.35 as=4.35 pd=30.58 ps=30.58

* power-down: vrefc waits on vref, so the loop starts from its reference
xmpd vrefc pd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmservo
