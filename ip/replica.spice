* Replica integrator
.subckt replica_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends replica_inv

* common-mode feedback amplifier, capacitive sensing
* The outputs swing 200 mV either side of vref, beyond the linear range of a
* difference-pair sensor, so the common mode is sensed on capacitors instead.
* The sense node is reset to vref while the window is closed, with the outputs
* held on the threshold taps, and the loop holds that common mode through it.
.subckt replica_cmfb vdd vss outp outn vref vbn a rst rstb
xcsp outp cm sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xcsn outn cm sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xrs vdd vss cm vref rst rstb replica_tg

* pair and mirror into node a, four reference units
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmo m cm t vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xmr a vref t vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xmm m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xma a m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
.ends replica_cmfb

* transmission gate, on when en is high
.subckt replica_tg vdd vss a b en enb
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends replica_tg

* precharge gate, sized so its turn-off charge cancels that of the window gate
.subckt replica_tgs vdd vss a b en enb
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=7.02 ps=7.02
.ends replica_tgs

.subckt replica vdd vss vtuner vcn vcp vbn vref vsp vsn vpp vpn pre step chop cal_en outp outn

* control decode
xi_en vdd vss cal_en cal_enb replica_inv
xi_pre vdd vss pre preb replica_inv
xi_step vdd vss step stepb replica_inv
xi_chop vdd vss chop chopb replica_inv

* bias gates, off when disabled
xt_vcn vdd vss vcn vcnr cal_en cal_enb replica_tg
xm_vcnoff vcnr cal_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt_vcp vdd vss vcp vcpr cal_en cal_enb replica_tg
xm_vcpoff vcpr cal_en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xt_vbn vdd vss vbn vbnr cal_en cal_enb replica_tg
xm_vbnoff vbnr cal_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step inputs
* Each input returns to vref through one ladder unit, the resistance of its
* step tap, so both edges of the window see the same source.
xt_stepp vdd vss vsn inp step stepb replica_tg
xt_stepn vdd vss vsp inn step stepb replica_tg
xt_holdp vdd vss inp rholdp stepb step replica_tg
xt_holdn vdd vss inn rholdn stepb step replica_tg
xr_holdp rholdp vref vss sky130_fd_pr__res_high_po w=2.85 l=2.27
xr_holdn rholdn vref vss sky130_fd_pr__res_high_po w=2.85 l=2.27

* input chopper
xt_ia vdd vss inp ina chopb chop replica_tg
xt_ib vdd vss inn inb chopb chop replica_tg
xt_iax vdd vss inn ina chop chopb replica_tg
xt_ibx vdd vss inp inb chop chopb replica_tg

* input halves, half of the integrator's
* Each triode is two of the integrator's own w=6 devices in series. A single
* w=3 device sits in another model bin, and its conductance ratio to w=6 moved
* the replica's gm against the filter's by 6 % over the corners.
xmia ia ina sa vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmta sa vtuner ma vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmta2 ma vtuner vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmib ib inb sb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmtb sb vtuner mb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtb2 mb vtuner vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* cross-coupled caps cancel input cgd
xka ia inb sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63
xkb ib ina sky130_fd_pr__cap_mim_m3_1 w=1.63 l=1.63

* nmos cascodes
xmca oa vcnr da vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
xmcb ob vcnr db vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7

* pmos loads from node a, cascoded
xmla la nodea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmlb lb nodea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmka oa vcpr qa vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xmkb ob vcpr qb vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6

* drain chopper
* The chop swaps currents at the cascode sources, where both sides sit at
* nearly the same voltage, so the swap moves no charge between the capacitors.
* Swapping the ota outputs instead shared their 70 to 80 fF with the opposite
* capacitor and briefly shorted the two, which moved the crossing with corner.
xsia da chopb ia vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsib db chopb ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsiax db chop ia vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsibx da chop ib vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsla qa chop la vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslb qb chop lb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslax qb chopb la vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xslbx qa chopb lb vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cmff replica and node a diode
* The triodes are pairs of the integrator's w=3 devices in series, as above.
* Always-on copies of the chopper switches carry the sum current, so node a
* sees the same switch drops as the branches it mirrors into.
xmra dr ina sra vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrta sra vtuner mra vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrta2 mra vtuner vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrb dr inb srb vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrtb srb vtuner mrb vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrtb2 mrb vtuner vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd dr vdd drs vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrc nodea vcnr drs vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.25 nf=3 ad=3.48 as=3.48 pd=25.7 ps=25.7
xmd ld nodea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xsl qd vss ld vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdk nodea vcpr qd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6

* common-mode feedback, sensing reset while the window is closed
xcmfb vdd vss oa ob vref vbnr nodea stepb step replica_cmfb

* window switches
xt_oa vdd vss oa outp step stepb replica_tg
xt_ob vdd vss ob outn step stepb replica_tg

* precharge to the threshold taps
xt_prep vdd vss vpn outp pre preb replica_tgs
xt_pren vdd vss vpp outn pre preb replica_tgs

* preset the ota outputs to the same taps
* The window switches are open during pre, so without these the ota outputs
* would float and share charge with the capacitors when the window opens.
xt_preap vdd vss vpn oa pre preb replica_tg
xt_prebn vdd vss vpp ob pre preb replica_tg

* replica capacitors
* The ota outputs stay on their own capacitor through the window, so their
* junctions and the sense capacitors are part of c_rep. The MIM is trimmed at
* typical for that. The fixed share of c_rep is already larger than the
* filter's, so it carries no MOS capacitor.
xc_mimp outp vss sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95
xc_mimn outn vss sky130_fd_pr__cap_mim_m3_1 w=10.95 l=10.95

* wire loads (estimated, remove when drawn)
cw1 outp vss 10f
cw2 outn vss 10f
cw3 oa vss 5f
cw4 ob vss 5f
cw5 nodea vss 3f

.ends replica
