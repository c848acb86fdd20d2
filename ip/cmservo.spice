* Common-mode servo
* Each integrator's CMFB misses its reference by its own offset (about 6 mV sigma at tt) and by a
* few mV that change with corner. The damping integrator takes its input from the output node,
* and gm falls by about 0.12% for each mV of input common mode, so that node's error moves the
* cutoff against the replica's, whose inputs sit at vref. The servo senses the output node and
* moves the CMFB reference of the integrator that drives it (vrefc) until the node sits at vref.
.subckt cmservo vdd vss vref outp outn vbn pd vrefc

* tails, a quarter reference unit each
xmtp tp vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtn tn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* difference pairs, vref on the diode side
* Each output has a pair of its own, so the differential swing cancels between the pairs and
* only the common mode reaches vrefc. The pairs set most of the servo's offset, so they are
* standard-Vt devices, whose threshold matches best, and 16 um2 each. Each sensing gate adds
* about 53 fF to its side of the output node.
xmop vrefc outp tp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrp d1 vref tp vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmon vrefc outn tn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmrn d1 vref tn vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror
* Long devices keep the mirror's gm at half the pairs', so its threshold mismatch adds little.
* At W/L = 1 the diode sits near vrefc, so both sides see the same drain voltage.
xmm d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma vrefc d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dominant pole on vrefc
* About 3.3 pF of gate puts the crossover near 3.5 MHz, below the mirror's pole and well below
* the output node's own CMFB loop.
xmcc vss vrefc vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58

* power-down: vrefc waits on vref, so the loop starts from its reference
xmpd vrefc pd vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends cmservo
