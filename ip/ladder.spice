* Calibration ladder
.subckt ladder vdd vss vref vbn cal_en vsp vsn vpp vpn

* enable inverter
xmen_p cal_enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n cal_enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* feed current from vref across 22.5 ladder units
* The loop holds vref across a string of the ladder's own unit, so each unit of the ladder drops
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
xrr1 vx r1 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr2 r1 r2 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr3 r2 r3 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr4 r3 r4 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr5 r4 r5 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr6 r5 r6 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr7 r6 r7 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr8 r7 r8 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr9 r8 r9 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr10 r9 r10 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr11 r10 r11 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr12 r11 r12 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr13 r12 r13 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr14 r13 r14 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr15 r14 r15 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr16 r15 r16 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr17 r16 r17 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr18 r17 r18 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr19 r18 r19 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr20 r19 r20 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr21 r20 r21 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrr22 r21 r22 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrh1 r22 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xrh2 r22 vss vss sky130_fd_pr__res_high_po w=2.85 l=2.27

* top feed, a copy of the reference branch
xmp_feed ptop vg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xmp_sw vpp cal_enb ptop vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45

* bottom feed through an nmos mirror
xmp_nfeed pn vg vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xmp_nsw vnd cal_enb pn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmn_diode vnd vnd vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmn_feed nbot vnd vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmn_sw vpn cal_en nbot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87

* resistor string, ten equal units
* The 100 uA feed keeps each tap about 2 kohm from vref, so the replica's own offset current
* moves the precharge little. Ratio (vpp - vpn)/(vsp - vsn) is 10/2 = 5.0, 0.50 % below 201/40.
xr1 vpp p3 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr2 p3 p2 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr3 p2 p1 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr4 p1 vsp vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr5 vsp vref vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr6 vref vsn vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr7 vsn n1 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr8 n1 n2 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr9 n2 n3 vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr10 n3 vpn vss sky130_fd_pr__res_high_po w=2.85 l=2.27

.ends ladder
