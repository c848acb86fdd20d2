* Tuning DAC, typed out by ip/dac.py
.subckt dac vdd vss vbp vcp vref d4 d3 d2 d1 d0 pd vtune

* bit and power-down drivers
xmip0 db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin0 db0 d0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip1 db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin1 db1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip2 db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin2 db2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip3 db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin3 db3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmip4 db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmin4 db4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmipd pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmind pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gm reference divider, vref to 0.9 vref
* The loop below holds a current that gives a fixed gm, not a fixed current, because a fixed
* current gives far more gm when cold. Only the divider ratio and the reference current set it.
xrd0 vref gl vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd1 gl rd1 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd2 rd1 rd2 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd3 rd2 rd3 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd4 rd3 rd4 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd5 rd4 rd5 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd6 rd5 rd6 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd7 rd6 rd7 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd8 rd7 rd8 vss sky130_fd_pr__res_high_po w=0.35 l=40
xrd9 rd8 vss vss sky130_fd_pr__res_high_po w=0.35 l=40

* fixed sink from the reference current
xmks kc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.37 l=1 nf=1 ad=0.397 as=0.397 pd=3.32 ps=3.32
xmksk ks vcp kc vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmkd ks ks vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmkm vp ks vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=3 ad=1.74 as=1.74 pd=13.74 ps=13.74

* local copy of vcn for the generator cascodes
* It keeps the generator input drains at the ota's, so the input devices stay out of triode at ss_hot.
xmvc vcl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmvcd vcl vcl cnl vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmvct cnl vcl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmvcp vcl pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* array cascode gate, above vcp
* vcp leaves the cascodes out of saturation at ss_hot and code 31, so the arrays get their own.
xmcs vcd ks vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcd vcd vcd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 nf=1 ad=0.217 as=0.217 pd=2.08 ps=2.08

* loop mirrors, half the code 16 current
xmpd cpd vp vdd vdd sky130_fd_pr__pfet_01v8 w=86.4 l=2 nf=144 ad=25.056 as=25.056 pd=256.32 ps=256.32
xmpdx cpd vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1.11111 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmpdk vp vcd cpd vdd sky130_fd_pr__pfet_01v8_lvt w=21.87 l=0.5 nf=36 ad=6.342 as=6.342 pd=64.62 ps=64.62
xmpr cpr vp vdd vdd sky130_fd_pr__pfet_01v8 w=86.4 l=2 nf=144 ad=25.056 as=25.056 pd=256.32 ps=256.32
xmprk vtref vcd cpr vdd sky130_fd_pr__pfet_01v8_lvt w=21.6 l=0.5 nf=36 ad=6.264 as=6.264 pd=64.08 ps=64.08

* quarter-scale generator at vref
xmgcf vtref vcl gdf vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmgf gdf vref gsf vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgtf gsf vtref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* copy at 0.9 vref on the same triode gate
* It sinks the fixed current less than the generator above, so gm is about that current over 90 mV.
xmgcl vp vcl gdl vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.25 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
xmgl gdl gl gsl vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmgtl gsl vtref vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* start-up kick until the reference generator conducts
* vp and vcd carry every array gate, so the sink alone would take about 1 us to pull them down.
xmsp sk pd sx vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsq sx vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=6 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsn sk vtref vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmsd sk pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsu vp sk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsv vcd sk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop off in power-down
xmpup vp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdf vtref pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vtune array, base and binary cells
xmbt cbt vp vdd vdd sky130_fd_pr__pfet_01v8 w=136.8 l=2 nf=228 ad=39.672 as=39.672 pd=405.84 ps=405.84
xmbkt vtune vcd cbt vdd sky130_fd_pr__pfet_01v8_lvt w=34.2 l=0.5 nf=57 ad=9.918 as=9.918 pd=101.46 ps=101.46
xmut0 ct0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12
xmkt0 st0 vcd ct0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot0 vtune db0 st0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt0 vss d0 st0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut1 ct1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=8 ad=1.392 as=1.392 pd=14.24 ps=14.24
xmkt1 st1 vcd ct1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmsot1 vtune db1 st1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt1 vss d1 st1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut2 ct2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 nf=16 ad=2.784 as=2.784 pd=28.48 ps=28.48
xmkt2 st2 vcd ct2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=0.5 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12
xmsot2 vtune db2 st2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt2 vss d2 st2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut3 ct3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=19.2 l=2 nf=32 ad=5.568 as=5.568 pd=56.96 ps=56.96
xmkt3 st3 vcd ct3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.5 nf=8 ad=1.392 as=1.392 pd=14.24 ps=14.24
xmsot3 vtune db3 st3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt3 vss d3 st3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut4 ct4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=38.4 l=2 nf=64 ad=11.136 as=11.136 pd=113.92 ps=113.92
xmut4f ct4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt4 st4 vcd ct4 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=0.5 nf=16 ad=2.784 as=2.784 pd=28.48 ps=28.48
xmsot4 vtune db4 st4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt4 vss d4 st4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* upper half steps, on when d4 and the bit are both high
* A quarter unit per lsb above code 15 keeps every step near 2 to 3% of gm.
xmuet0 cet0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmket0 set0 vcd cet0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsoet0 tet0 db0 set0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsoot0 vtune db4 tet0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdet0 vss d0 set0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsddt0 vss d4 set0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuet1 cet1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmket1 set1 vcd cet1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsoet1 tet1 db1 set1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsoot1 vtune db4 tet1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdet1 vss d1 set1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsddt1 vss d4 set1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuet2 cet2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12
xmket2 set2 vcd cet2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsoet2 tet2 db2 set2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsoot2 vtune db4 tet2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdet2 vss d2 set2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsddt2 vss d4 set2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmuet3 cet3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=8 ad=1.392 as=1.392 pd=14.24 ps=14.24
xmket3 set3 vcd cet3 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.5 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmsoet3 tet3 db3 set3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsoot3 vtune db4 tet3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdet3 vss d3 set3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsddt3 vss d4 set3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vtune generator, half-scale ota half
* Input and triode are series-parallel copies of the w=8 and w=3 devices, four
* times their area, for a smaller uncalibrated spread.
xmgct vtune vcl gdt vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmgt gdt vref git vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmgit git vref gst vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
xmgtt0 gst vtune gmt0 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgut0 gmt0 vtune vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgtt1 gst vtune gmt1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmgut1 gmt1 vtune vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpdt vtune pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimated, remove when drawn)
cwvp vp vss 20f
cwvt vtref vss 5f
.ends
