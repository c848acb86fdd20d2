* Gm-C integrator
.include cmfb.spice

.subckt integrator vdd vss inp inn outp outn vref vtune vcn vcp vbn

* input halves, triode degenerated
* gm 355 uS per half near vtune 0.97 V, about 90 uA
xmip dp inp sp vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
* Each triode is two chains of two w=6 fingers in series: four times one finger's area, which
* halves its conductance mismatch, in the w=6 bin that the replica's chains share.
xmtp sp vtune tpa vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtp2 tpa vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtp3 sp vtune tpb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtp4 tpb vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmin dn inn sn vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmtn sn vtune tna vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtn2 tna vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtn3 sn vtune tnb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtn4 tnb vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* cross-coupled caps cancel input cgd
xkp dp inn sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xkn dn inp sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* nmos cascodes
* Wide low-Vt devices keep the input drain near 0.36 V from vcn, and l=0.25 keeps their pole high.
xmcp outp vcn dp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=6 ad=6.96 as=6.96 pd=51.5 ps=51.5
xmcn outn vcn dn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=6 ad=6.96 as=6.96 pd=51.5 ps=51.5

* pmos loads from node a, cascoded for output resistance
xmlp qp a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xmln qn a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xmkp outp vcp qp vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=137 ps=137
xmkn outn vcp qn vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=137 ps=137

* cmff replica, half scale per side, summing one branch current
* The diode is cascoded like the loads so the 1:1 mirror copies the common-mode current exactly.
xmrp dr inp srp vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmrtp srp vtune vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrn dr inn srn vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmrtn srn vtune vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrc a vcn dr vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.25 nf=6 ad=6.96 as=6.96 pd=51.5 ps=51.5
xmd qa a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xmdk a vcp qa vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=137 ps=137

* common-mode feedback into node a
xcmfb vdd vss outp outn vref vbn a cmfb

* integrating capacitors, four unit plates a side
* Every capacitor that must track the replica's is built from this 4.5 um unit, so the
* MIM corner and its edge term move them all by the same fraction.
xcp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends
