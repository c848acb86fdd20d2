* Second-order filter core
.subckt filter vdd vss inp inn outp outn vref vrefc vtune vcn vcp vbn

* input, damping, feedback (crossed), second integrator
* Only the second integrator's CMFB takes the servo's reference vrefc. With all four on it, the
* outputs stuck near 1.3 V after power-down: the servo pulled vrefc to 0.25 V, v1 followed, and
* the second integrator, whose inputs are v1, could no longer pull its outputs down.
xota1 vdd vss inp inn v1p v1n vref vtune vcn vcp vbn integrator
xota2 vdd vss v1p v1n v1p v1n vref vtune vcn vcp vbn integrator
xota3 vdd vss outn outp v1p v1n vref vtune vcn vcp vbn integrator
xota4 vdd vss v1p v1n outp outn vrefc vtune vcn vcp vbn integrator

* node capacitors completing c1 and c2, in the integrator's unit plate
* Sized with the 0.3 pF load and the extracted integrators' wiring for 40 MHz and Q = 0.707
* at gm = 355 uS, with the nodes at vref.
xc1p1 v1p vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc1n1 v1n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p1 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p2 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p3 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p4 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p5 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p6 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p7 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p8 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p9 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p10 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p11 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p12 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p13 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p14 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p15 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p16 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p17 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p18 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p19 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p20 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p21 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p22 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p23 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p24 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p25 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p26 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p27 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p28 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p29 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p30 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2p31 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n1 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n2 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n3 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n4 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n5 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n6 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n7 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n8 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n9 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n10 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n11 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n12 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n13 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n14 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n15 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n16 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n17 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n18 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n19 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n20 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n21 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n22 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n23 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n24 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n25 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n26 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n27 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n28 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n29 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n30 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc2n31 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* wire loads (estimated, remove when drawn)
cw1p v1p vss 10f
cw1n v1n vss 10f
cw2p outp vss 10f
cw2n outn vss 10f
.ends
