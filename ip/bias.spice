* Bias generator
.subckt bias vdd vss iref pd vbn vbp vcn vcp

* Unit devices for every mirror: nfet_01v8 w=4 l=1 and pfet_01v8 w=16 l=1 nf=2
* each carry 20 uA at vbn and vbp. Scale width with current and keep l=1.

* power-down inverter
xmpd_p pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpd_n pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* reference diode
xmn_ref iref iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_gate iref pdb vbn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn_gateoff vbn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS diode
xmn_p vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_diode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xmp_pdoff vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* NMOS cascode gate
* The triode device below the diode sets the margin left to the input device.
xmp_cn vcn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=3.48 as=3.48 pd=24.87 ps=24.87
xmn_cndiode vcn vcn cnx vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn_cntriode cnx vcn vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmn_cnoff vcn pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS cascode gate
xmn_cp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The narrow diode puts vcp low enough that the PMOS loads under the cascodes leave triode.
xmp_cpdiode vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.35 l=1 ad=0.392 as=0.392 pd=3.28 ps=3.28
xmp_cpoff vcp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
