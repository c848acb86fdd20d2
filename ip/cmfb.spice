* Common-mode feedback amplifier
.subckt cmfb vdd vss outp outn vref vbn a

* tails, one reference unit each
xmtp tp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtn tn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* difference pairs, reference side pulls node a
* Rising outputs steer tail current away from node a, so the loads source less.
xmop m outp tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmrp a vref tp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmon m outn tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmrn a vref tn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* output side mirrored into node a
* The mirror cancels the balanced tail current, so only the error trims node a.
xmm m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xma a m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
