* Calibration ladder
.subckt ladder vdd vss vref vbn cal_en vsp vsn vpp vpn

* enable inverter
xmen_p cal_enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n cal_enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* feed current from vref across 22.5 ladder pieces
* The loop holds vref across a string of the ladder's own piece, so each piece of the ladder drops
* vref/22.5 = 40 mV whatever the sheet resistance. A current from the reference pin would make the
* levels follow the resistor corner, and every absolute error term with them.
xmt ot vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmt_sw ots cal_en ot vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 d1 vx ots vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2 vg vref ots vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 vg d1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmoff vg cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole on the feed gates
xcc vg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* reference branch, 100 uA
* The series switch copies the feed switches' drop, so the three branches see the same drain voltage.
xmp_ref pr vg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xmp_rsw vx cal_enb pr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
* Pieces of 5.73 by 5.81 um, 402 ohm. The contact heads set most of a piece's mismatch and it
* falls only with the width, so the pieces take the widest of the kit's drawn widths.
xrr1 vx r1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr8 r7 r8 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr9 r8 r9 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr10 r9 r10 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr11 r10 r11 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr12 r11 r12 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr13 r12 r13 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr14 r13 r14 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr15 r14 r15 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr16 r15 r16 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr17 r16 r17 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr18 r17 r18 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr19 r18 r19 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr20 r19 r20 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr21 r20 r21 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrr22 r21 r22 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrh1 r22 vss vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrh2 r22 vss vss sky130_fd_pr__res_high_po w=5.73 l=5.81
* end dummies
xrrd1 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrrd2 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=5.81

* top feed, a copy of the reference branch
xmp_feed ptop vg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xmp_sw vpp cal_enb ptop vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* bottom feed through an nmos mirror
xmp_nfeed pn vg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xmp_nsw vnd cal_enb pn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmn_diode vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmn_feed nbot vnd vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmn_sw vpn cal_en nbot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87

* resistor string, twenty units of two pieces in parallel
* Each piece is the reference branch's, so a unit drops vref/45 = 20 mV, and the taps keep
* their resistance (2 kohm at vpp and vpn, 400 ohm at vsp and vsn). The step spans four units
* and the threshold twenty, so the ratio (vpp - vpn)/(vsp - vsn) stays 5.0, 0.50 % below 201/40.
* The pieces are drawn interleaved in one row, top and bottom halves alternating, with a dummy
* at each end.
xrd1 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr1a vpp p7 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr1b vpp p7 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr2a p7 p6 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr2b p7 p6 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr3a p6 p5 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr3b p6 p5 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr4a p5 p4 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr4b p5 p4 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr5a p4 p3 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr5b p4 p3 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr6a p3 p2 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr6b p3 p2 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr7a p2 p1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr7b p2 p1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr8a p1 vsp vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr8b p1 vsp vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr9a vsp sp1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr9b vsp sp1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr10a sp1 vref vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr10b sp1 vref vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr11a vref sn1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr11b vref sn1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr12a sn1 vsn vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr12b sn1 vsn vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr13a vsn n1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr13b vsn n1 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr14a n1 n2 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr14b n1 n2 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr15a n2 n3 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr15b n2 n3 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr16a n3 n4 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr16b n3 n4 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr17a n4 n5 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr17b n4 n5 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr18a n5 n6 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr18b n5 n6 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr19a n6 n7 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr19b n6 n7 vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr20a n7 vpn vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr20b n7 vpn vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xrd2 vss vss vss sky130_fd_pr__res_high_po w=5.73 l=5.81

.ends ladder
