* Calibration ladder
.subckt ladder vdd vss vref vbn vbp cal_en vsp vsn vpp vpn

* enable inverter
xmen_p cal_enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n cal_enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* feed currents, five units each
* The ladder runs at 100 uA so that each tap sits about 2 kohm from vref. The
* replica's own offset current flows through the precharge taps, and a 10 kohm
* ladder would turn 4 mV of replica offset into 1.8 % of cutoff.
xmp_feed ptop vbp vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=10 ad=12.76 as=12.76 pd=91.19 ps=91.19
xmp_sw vpp cal_enb ptop vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=3.625 as=3.625 pd=26.45 ps=26.45
xmn_feed nbot vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmn_sw vpn cal_en nbot vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.175 as=2.175 pd=15.87 ps=15.87

* resistor string, ten equal units
* Ratio (vpp - vpn)/(vsp - vsn) is 10/2 = 5.0, 0.50 % below 201/40.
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
