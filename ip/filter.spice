* Second-order filter core
.subckt filter vdd vss inp inn outp outn vref vtune vcn vcp vbn

* input, damping, feedback (crossed), second integrator
xota1 vdd vss inp inn v1p v1n vref vtune vcn vcp vbn integrator
xota2 vdd vss v1p v1n v1p v1n vref vtune vcn vcp vbn integrator
xota3 vdd vss outn outp v1p v1n vref vtune vcn vcp vbn integrator
xota4 vdd vss v1p v1n outp outn vref vtune vcn vcp vbn integrator

* node capacitors completing c1 and c2
* Sized with the 0.3 pF load on each output for 40 MHz and Q = 0.707 at gm = 355 uS.
xc1p v1p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc1n v1n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc2p outp vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2
xc2n outn vss sky130_fd_pr__cap_mim_m3_1 w=26.2 l=26.2

* wire loads (estimated, remove when drawn)
cw1p v1p vss 10f
cw1n v1n vss 10f
cw2p outp vss 10f
cw2n outn vss 10f
.ends
