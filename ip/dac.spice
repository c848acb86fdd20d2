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

* loop mirrors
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

* vtune array, base cell
xmbt cbt vp vdd vdd sky130_fd_pr__pfet_01v8 w=138.6 l=2 nf=231 ad=40.194 as=40.194 pd=411.18 ps=411.18
xmbtf cbt vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15.982 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmbkt vtune vcd cbt vdd sky130_fd_pr__pfet_01v8_lvt w=34.8 l=0.5 nf=58 ad=10.092 as=10.092 pd=103.24 ps=103.24

* vtune array, one cell a product of code bits
* A cell reaches vtune through one series switch for each of its bits, and is dumped
* through parallel ones while any of them is low.
xmut0 ct0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmut0f ct0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2.484 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt0 st0 vcd ct0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot0 vtune db0 st0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt0 dump d0 st0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut1 ct1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=5 ad=0.87 as=0.87 pd=8.9 ps=8.9
xmut1f ct1 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2.563 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt1 st1 vcd ct1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot1 vtune db1 st1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt1 dump d1 st1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut2 ct2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=6.6 l=2 nf=11 ad=1.914 as=1.914 pd=19.58 ps=19.58
xmut2f ct2 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2.167 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt2 st2 vcd ct2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=3 ad=0.522 as=0.522 pd=5.34 ps=5.34
xmsot2 vtune db2 st2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt2 dump d2 st2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut3 ct3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=14.4 l=2 nf=24 ad=4.176 as=4.176 pd=42.72 ps=42.72
xmut3f ct3 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2.001 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt3 st3 vcd ct3 vdd sky130_fd_pr__pfet_01v8_lvt w=3.6 l=0.5 nf=6 ad=1.044 as=1.044 pd=10.68 ps=10.68
xmsot3 vtune db3 st3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt3 dump d3 st3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut4 ct4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=32.4 l=2 nf=54 ad=9.396 as=9.396 pd=96.12 ps=96.12
xmut4f ct4 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2.552 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt4 st4 vcd ct4 vdd sky130_fd_pr__pfet_01v8_lvt w=8.4 l=0.5 nf=14 ad=2.436 as=2.436 pd=24.92 ps=24.92
xmsot4 vtune db4 st4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt4 dump d4 st4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut10 ct10 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=12.755 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt10 st10 vcd ct10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot10_1 tt100 db1 st10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot10_0 vtune db0 tt100 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt10_1 dump d1 st10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt10_0 dump d0 st10 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut20 ct20 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=7.299 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt20 st20 vcd ct20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot20_2 tt200 db2 st20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot20_0 vtune db0 tt200 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt20_2 dump d2 st20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt20_0 dump d0 st20 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut30 ct30 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=4.23 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt30 st30 vcd ct30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot30_3 tt300 db3 st30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot30_0 vtune db0 tt300 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt30_3 dump d3 st30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt30_0 dump d0 st30 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut40 ct40 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmut40f ct40 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=8.666 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt40 st40 vcd ct40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot40_4 tt400 db4 st40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot40_0 vtune db0 tt400 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt40_4 dump d4 st40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt40_0 dump d0 st40 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut21 ct21 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=4.405 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt21 st21 vcd ct21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot21_2 tt210 db2 st21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot21_1 vtune db1 tt210 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt21_2 dump d2 st21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt21_1 dump d1 st21 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut31 ct31 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmut31f ct31x0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.929 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut31fs1 ct31 vp ct31x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.929 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkt31 st31 vcd ct31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot31_3 tt310 db3 st31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot31_1 vtune db1 tt310 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt31_3 dump d3 st31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt31_1 dump d1 st31 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut41 ct41 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmut41f ct41 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=4.753 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt41 st41 vcd ct41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot41_4 tt410 db4 st41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot41_1 vtune db1 tt410 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt41_4 dump d4 st41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt41_1 dump d1 st41 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut32 ct32 vp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmut32f ct32 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=7.013 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt32 st32 vcd ct32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot32_3 tt320 db3 st32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot32_2 vtune db2 tt320 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt32_3 dump d3 st32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt32_2 dump d2 st32 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut42 ct42 vp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=2 nf=5 ad=0.87 as=0.87 pd=8.9 ps=8.9
xmut42f ct42 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15.982 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkt42 st42 vcd ct42 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot42_4 tt420 db4 st42 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsot42_2 vtune db2 tt420 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt42_4 dump d4 st42 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt42_2 dump d2 st42 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut43 ct43 vp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=2 nf=10 ad=1.74 as=1.74 pd=17.8 ps=17.8
xmut43f ct43 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=3.09 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt43 st43 vcd ct43 vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=3 ad=0.522 as=0.522 pd=5.34 ps=5.34
xmsot43_4 tt430 db4 st43 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsot43_3 vtune db3 tt430 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt43_4 dump d4 st43 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt43_3 dump d3 st43 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut410 ct410x0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.703 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut410s1 ct410x1 vp ct410x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.703 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut410s2 ct410 vp ct410x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.703 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkt410 st410 vcd ct410 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot410_4 tt4100 db4 st410 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot410_1 tt4101 db1 tt4100 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot410_0 vtune db0 tt4101 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt410_4 dump d4 st410 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt410_1 dump d1 st410 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt410_0 dump d0 st410 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut320 ct320x0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.703 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut320s1 ct320x1 vp ct320x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.703 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut320s2 ct320 vp ct320x1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10.703 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkt320 st320 vcd ct320 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot320_3 tt3200 db3 st320 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot320_2 tt3201 db2 tt3200 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot320_0 vtune db0 tt3201 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt320_3 dump d3 st320 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt320_2 dump d2 st320 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt320_0 dump d0 st320 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut420 ct420 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=15.419 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkt420 st420 vcd ct420 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot420_4 tt4200 db4 st420 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot420_2 tt4201 db2 tt4200 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot420_0 vtune db0 tt4201 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt420_4 dump d4 st420 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt420_2 dump d2 st420 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt420_0 dump d0 st420 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut430 ct430 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=6.739 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt430 st430 vcd ct430 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot430_4 tt4300 db4 st430 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot430_3 tt4301 db3 tt4300 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot430_0 vtune db0 tt4301 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt430_4 dump d4 st430 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt430_3 dump d3 st430 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt430_0 dump d0 st430 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut321 ct321x0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.028 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut321s1 ct321 vp ct321x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.028 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkt321 st321 vcd ct321 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot321_3 tt3210 db3 st321 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot321_2 tt3211 db2 tt3210 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot321_1 vtune db1 tt3211 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt321_3 dump d3 st321 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt321_2 dump d2 st321 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt321_1 dump d1 st321 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut421 ct421 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=6.766 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt421 st421 vcd ct421 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot421_4 tt4210 db4 st421 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot421_2 tt4211 db2 tt4210 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot421_1 vtune db1 tt4211 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt421_4 dump d4 st421 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt421_2 dump d2 st421 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt421_1 dump d1 st421 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut431 ct431 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=4.092 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt431 st431 vcd ct431 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot431_4 tt4310 db4 st431 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot431_3 tt4311 db3 tt4310 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot431_1 vtune db1 tt4311 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt431_4 dump d4 st431 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt431_3 dump d3 st431 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt431_1 dump d1 st431 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut432 ct432 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmut432f ct432x0 vp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.028 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmut432fs1 ct432 vp ct432x0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8.028 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmkt432 st432 vcd ct432 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=0.5 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot432_4 tt4320 db4 st432 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot432_3 tt4321 db3 tt4320 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsot432_2 vtune db2 tt4321 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt432_4 dump d4 st432 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt432_3 dump d3 st432 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsdt432_2 dump d2 st432 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* dump diode
* The cells dump into a diode rather than vss, so a cell that turns on moves its source node
* a few hundred mV instead of the whole of vtune, and takes less charge from vtune.
xmdump dump dump vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
