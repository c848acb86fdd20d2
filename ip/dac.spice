* Tuning DAC
.subckt dac vdd vss vbp vcp vref d4 d3 d2 d1 d0 pd vtune vtuner

* bit drivers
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

* vtune array, base and binary cells
xmbt cbt vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27.6 l=2 nf=46 ad=8 as=8 pd=81.9 ps=81.9
xmbkt vtune vcp cbt vdd sky130_fd_pr__pfet_01v8_lvt w=27.6 l=1 nf=46 ad=8 as=8 pd=81.9 ps=81.9
xmut0 ct0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkt0 st0 vcp ct0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsot0 vtune db0 st0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt0 vss d0 st0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut1 ct1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmkt1 st1 vcp ct1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmsot1 vtune db1 st1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt1 vss d1 st1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut2 ct2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12
xmkt2 st2 vcp ct2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12
xmsot2 vtune db2 st2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt2 vss d2 st2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut3 ct3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=8 ad=1.39 as=1.39 pd=14.2 ps=14.2
xmkt3 st3 vcp ct3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 nf=8 ad=1.39 as=1.39 pd=14.2 ps=14.2
xmsot3 vtune db3 st3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt3 vss d3 st3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmut4 ct4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 nf=16 ad=2.78 as=2.78 pd=28.5 ps=28.5
xmkt4 st4 vcp ct4 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 nf=16 ad=2.78 as=2.78 pd=28.5 ps=28.5
xmsot4 vtune db4 st4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdt4 vss d4 st4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vtune generator, half-scale ota half
* The cascode gate sits on vref, which puts the input drain within 0.1 V of the ota's.
xmgct vtune vref gdt vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
xmgt gdt vref gst vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmgtt gst vtune vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpdt vtune pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vtuner array, base and binary cells
xmbr cbr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=27 l=2 nf=45 ad=7.83 as=7.83 pd=80.1 ps=80.1
xmbkr vtuner vcp cbr vdd sky130_fd_pr__pfet_01v8_lvt w=27 l=1 nf=45 ad=7.83 as=7.83 pd=80.1 ps=80.1
* base less half an lsb
xmhr chr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=4 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmhkr vtuner vcp chr vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmur0 cr0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmkr0 sr0 vcp cr0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
xmsor0 vtuner db0 sr0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdr0 vss d0 sr0 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmur1 cr1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=2 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmkr1 sr1 vcp cr1 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=1 nf=2 ad=0.348 as=0.348 pd=3.56 ps=3.56
xmsor1 vtuner db1 sr1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdr1 vss d1 sr1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmur2 cr2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=2 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12
xmkr2 sr2 vcp cr2 vdd sky130_fd_pr__pfet_01v8_lvt w=2.4 l=1 nf=4 ad=0.696 as=0.696 pd=7.12 ps=7.12
xmsor2 vtuner db2 sr2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdr2 vss d2 sr2 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmur3 cr3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4.8 l=2 nf=8 ad=1.39 as=1.39 pd=14.2 ps=14.2
xmkr3 sr3 vcp cr3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.8 l=1 nf=8 ad=1.39 as=1.39 pd=14.2 ps=14.2
xmsor3 vtuner db3 sr3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdr3 vss d3 sr3 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmur4 cr4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=9.6 l=2 nf=16 ad=2.78 as=2.78 pd=28.5 ps=28.5
xmkr4 sr4 vcp cr4 vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=1 nf=16 ad=2.78 as=2.78 pd=28.5 ps=28.5
xmsor4 vtuner db4 sr4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsdr4 vss d4 sr4 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* vtuner generator, half-scale ota half
xmgcr vtuner vref gdr vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
xmgr gdr vref gsr vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmgtr gsr vtuner vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmpdr vtuner pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
