* Calibration comparator
.subckt comparator vdd vss inp inn vbn cal_en pre out

* enable and auto-zero phases
xmen_p cal_enb cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmen_n cal_enb cal_en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpre_p preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpre_n preb pre vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preamp, 40 uA tail, resistor loads
* The inputs float on the replica's capacitors, so the pair sees only the low, symmetric swing
* of its resistor loads. At the trip point the loads sit where they sat during auto-zero, so
* no net charge kicks back onto the capacitors.
xmtail tail vbn tsw vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
xmtail_sw tsw cal_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm1 pa inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
xm2 pb inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
* About 16.5 kohm each, a gain near 4.3 at tt with the outputs 0.3 V below vdd.
xra vdd pa vss sky130_fd_pr__res_high_po w=0.69 l=34
xrb vdd pb vss sky130_fd_pr__res_high_po w=0.69 l=34

* offset storage, two unit plates a side
xcca1 pb gd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcca2 pb gd sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccb1 pa go sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccb2 pa go sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* gain stage, 20 uA tail
* Its offset is stored with the preamp's, so the devices are sized for speed. A standard-Vt 2/1
* mirror put d1 at 0.65 V at tt, left the tail in triode and the output stage off balance,
* which moved the trip point by 1.9 mV, so the mirror is low-Vt.
xmtail2 tail2 vbn tsw2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtail2_sw tsw2 cal_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 d1 gd tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4 o1 go tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm5 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32
xm6 o1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=1.16 pd=10.32 ps=10.32

* auto-zero while pre is high
* Both gain-stage inputs close onto their own drains, so the stage rests at its balance point
* and the coupling plates store the preamp's and the gain stage's offsets together.
xmaz1_n gd pre d1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaz1_p gd preb d1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmaz2_n go pre o1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmaz2_p go preb o1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, 20 uA
* Twice the mirror's width, so it rests near its own threshold after auto-zero.
xm7 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=2.32 pd=18.64 ps=18.64
xm8 o2 vbn ssw vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8_sw ssw cal_en vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold both stages high when disabled, so out sits low
xmoff1 o1 cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoff2 o2 cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverter
xminv_p out o2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminv_n out o2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends comparator
