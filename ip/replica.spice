* Replica integrator
.subckt replica_inv vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends replica_inv

* inverter for the wide gates, eight times the width
.subckt replica_inv8 vdd vss a y
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.74 as=1.74 pd=12.9 ps=12.9
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.74 ps=6.74
.ends replica_inv8

.subckt replica_nand vdd vss a b y
xmpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmna y a x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnb x b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends replica_nand

* common-mode feedback amplifier, capacitive sensing
* The outputs swing 200 mV either side of vref, beyond the linear range of a
* difference-pair sensor, so the common mode is sensed on capacitors instead.
* The sense node is reset to vref outside the ramp, with the outputs
* held on the threshold taps, and the loop holds that common mode through it.
* Plates and devices are twice the half-scale replica's, as are the OTA and c_rep, so the
* loop keeps its crossover and margin.
.subckt replica_cmfb vdd vss outp outn vref vbn a rst rstb
xcsp1 outp cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsp2 outp cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsp3 outp cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsp4 outp cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsp5 outp cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsp6 outp cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsn1 outn cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsn2 outn cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsn3 outn cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsn4 outn cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsn5 outn cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcsn6 outn cm sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xrs vdd vss cm vref rst rstb replica_tg

* sense node load, twenty unit plates
* The load takes the sense ratio from 0.79 to 0.34, which puts the crossover well below
* the node a and cascode poles. A smaller tail or pair would lower it too, but would also
* change the pair's balanced output current, and with it node a, the precharge and the ramp.
xcload1 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload2 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload3 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload4 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload5 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload6 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload7 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload8 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload9 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload10 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload11 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload12 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload13 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload14 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload15 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload16 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload17 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload18 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload19 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcload20 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5

* pair and mirror into node a, eight reference units
xmt t vbn vss vss sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xmo m cm t vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=18.6 as=18.6 pd=137 ps=137
xmr a vref t vss sky130_fd_pr__nfet_01v8_lvt w=64 l=0.5 nf=16 ad=18.6 as=18.6 pd=137 ps=137
xmm m m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
xma a m vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
.ends replica_cmfb

* transmission gate, on when en is high
.subckt replica_tg vdd vss a b en enb
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends replica_tg

* window and preset gate, twice the width
.subckt replica_tg2 vdd vss a b en enb
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
.ends replica_tg2

* input gate, eight times the width
* The input gates charge each input's 60 fF through the step and chopper gates; at the chop the
* time they take is lost from the ramp, and it grows at the slow corners.
.subckt replica_tgw vdd vss a b en enb
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=8 ad=9.28 as=9.28 pd=68.6 ps=68.6
.ends replica_tgw

* precharge gate, sized so its turn-off charge cancels that of the window gate
* The balance is steep: 2.4 and 4 um moved the precharged difference at ff_cold from -0.12% to 0.55%.
.subckt replica_tgs vdd vss a b en enb
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=3.1 l=0.35 nf=2 ad=0.899 as=0.899 pd=6.86 ps=6.86
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=6.2 l=0.35 nf=2 ad=1.80 as=1.80 pd=13.3 ps=13.3
.ends replica_tgs

.subckt replica vdd vss vtune vcn vbn vref vsp vsn vpp vpn pre step chop win cal_en outp outn cmpp cmpn

* control decode
xi_en vdd vss cal_en cal_enb replica_inv
* The nmos halves of the precharge and window gates switch on pre and win directly and the pmos
* halves on these inverters, so a slow inverter upsets the charge balance at the window's start.
* With the unit inverter the precharged difference was 0.67% off at ff_hot_low (scratch precharge decks).
xi_pre vdd vss pre preb replica_inv8
* step and chop drive four wide gates each, so both phases come from local inverters. With
* the top level's kit buffers driving the gates directly, their slow edges took 1.7% (step)
* and 1.5% (chop) off the ramp at tt.
xi_step vdd vss step stepb replica_inv8
xi_stepd vdd vss stepb stepd replica_inv8
xi_chop vdd vss chop chopb replica_inv8
xi_chopd vdd vss chopb chopd replica_inv8
xi_win vdd vss win winb replica_inv8
* The ramp runs while win is high and pre is low. The sense node is reset outside it.
xi_rst vdd vss preb win rst replica_nand
xi_rstb vdd vss rst rstb replica_inv

* bias gates, off when disabled
xt_vcn vdd vss vcn vcnr cal_en cal_enb replica_tg
xm_vcnoff vcnr cal_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PMOS cascode gate, a copy of the bias cell's diode on two reference units
* Gating the shared vcp onto these cascode gates at cal_en dumped their charge on the line that
* the DAC uses too. The copy carries no current while vbnr is off. It is twice the bias cell's
* diode, so it charges the doubled cascode gates as fast as before.
xmcpn vcpr vbnr vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmcpd vcpr vcpr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.7 l=1 nf=2 ad=0.783 as=0.783 pd=6.56 ps=6.56
xt_vbn vdd vss vbn vbnr cal_en cal_enb replica_tg
xm_vbnoff vbnr cal_enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* step inputs
* Each input returns to vref through one ladder piece, the resistance of its
* step tap (two units of two pieces in parallel), so both edges of the step see the same source. Both edges fall inside
* the ramp, so the time the inputs take to move is not lost from it.
xt_stepp vdd vss vsn inp stepd stepb replica_tgw
xt_stepn vdd vss vsp inn stepd stepb replica_tgw
xt_holdp vdd vss inp rholdp stepb stepd replica_tgw
xt_holdn vdd vss inn rholdn stepb stepd replica_tgw
xr_holdp rholdp vref vss sky130_fd_pr__res_high_po w=5.73 l=5.81
xr_holdn rholdn vref vss sky130_fd_pr__res_high_po w=5.73 l=5.81

* input chopper
xt_ia vdd vss inp ina chopb chopd replica_tgw
xt_ib vdd vss inn inb chopb chopd replica_tgw
xt_iax vdd vss inn ina chopd chopb replica_tgw
xt_ibx vdd vss inp inb chopd chopb replica_tgw

* input halves, copies of the integrator's
* Each triode is two chains of two of the integrator's w=6 devices in series, as in the
* integrator. A single w=3 device sits in another model bin, and its conductance ratio to w=6
* moved the replica's gm against the filter's by 6 % over the corners.
xmia ia ina sa vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmta sa vtune ma vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmta2 ma vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmta3 sa vtune na vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmta4 na vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmib ib inb sb vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=34.3 ps=34.3
xmtb sb vtune mb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtb2 mb vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtb3 sb vtune nb vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6
xmtb4 nb vtune vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6

* cross-coupled caps cancel input cgd
xka ia inb sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xkb ib ina sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3

* nmos cascodes
* The replica's outputs sit 200 mV either side of vref, and with the integrator's cascodes the
* upper output's PMOS cascode had only 0.21 V across it at ff_hot: the zero-step drift
* over the ramp was -9.4% there against -3.0% at tt (scratch drift decks), and the ramp ran 2.3%
* fast against typical. These NMOS cascodes are twice as long at the integrator's W/L, and the
* PMOS cascodes below twice as wide at the integrator's length, for a lower saturation voltage.
* PMOS cascodes of twice that length tracked better still, but their gates put a pole near
* 100 MHz in the CMFB loop, which lost its margin (-12 degrees at ff_cold in the replica bench).
xmca oa vcnr da vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.9 as=13.9 pd=103 ps=103
xmcb ob vcnr db vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.9 as=13.9 pd=103 ps=103

* pmos loads from node a, cascoded
* Twice the integrator's area at the same W/L: a load's offset moves the common mode through
* the window, and the replica's gm follows the common mode.
xmla la nodea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=137 ps=137
xmlb lb nodea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=137 ps=137
xmka oa vcpr qa vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=32 ad=37.1 as=37.1 pd=274 ps=274
xmkb ob vcpr qb vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=32 ad=37.1 as=37.1 pd=274 ps=274

* drain chopper
* The chop swaps currents at the cascode sources, where both sides sit at
* nearly the same voltage, so the swap moves no charge between the capacitors.
* Swapping the ota outputs instead shared their 70 to 80 fF with the opposite
* capacitor and briefly shorted the two, which moved the crossing with corner.
xsia da chopb ia vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsib db chopb ib vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsiax db chopd ia vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsibx da chopd ib vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsla qa chopd la vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xslb qb chopd lb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xslax qb chopb la vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xslbx qa chopb lb vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2

* cmff replica and node a diode
* A copy of the integrator's: each side's triode is its single w=3 device.
* Always-on copies of the chopper switches carry the sum current, so node a
* sees the same switch drops as the branches it mirrors into.
xmra dr ina sra vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmrta sra vtune vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmrb dr inb srb vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmrtb srb vtune vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xsd dr vdd drs vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrc nodea vcnr drs vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=12 ad=13.9 as=13.9 pd=103 ps=103
xmd ld nodea vdd vdd sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=18.6 as=18.6 pd=137 ps=137
xsl qd vss ld vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=17.2 ps=17.2
xmdk nodea vcpr qd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=1 nf=32 ad=37.1 as=37.1 pd=274 ps=274

* common-mode feedback, sensing reset outside the ramp
xcmfb vdd vss oa ob vref vbnr nodea rst rstb replica_cmfb

* window switches
* win rises as pre falls, half a period before the step, and falls half a period after it,
* so the ramp holds both of the step's edges.
xt_oa vdd vss oa outp win winb replica_tg2
xt_ob vdd vss ob outn win winb replica_tg2

* precharge to the threshold taps
xt_prep vdd vss vpn outp pre preb replica_tgs
xt_pren vdd vss vpp outn pre preb replica_tgs

* preset the ota outputs to the same taps
* The window switches are open during pre, so without these the ota outputs would float and
* share charge with the capacitors when the window opens.
xt_preap vdd vss vpn oa pre preb replica_tg2
xt_prebn vdd vss vpp ob pre preb replica_tg2

* replica capacitors
* c_rep is built from the filter's 4.5 um unit plate, and its fixed share (the ota and switch
* junctions and the MOS capacitor) is the same fraction as the filter's, so the MIM corner and
* its edge term move the replica and the filter alike. The trim plates and the MOS capacitor's
* length set the centre at typical, on the whole circuit.
xc_mimp1 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp2 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp3 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp4 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp5 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp6 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp7 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp8 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp9 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp10 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp11 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp12 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp13 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp14 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp15 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp16 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp17 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimp18 outp vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn1 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn2 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn3 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn4 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn5 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn6 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn7 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn8 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn9 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn10 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn11 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn12 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn13 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn14 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn15 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn16 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn17 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xc_mimn18 outn vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
* trim plates, set with the ramp bench at typical
xc_trimp outp vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
xc_trimn outn vss sky130_fd_pr__cap_mim_m3_1 w=7.5 l=7.5
* Low-Vt gates stay inverted down to the lower threshold tap at ss_cold.
xm_capp vss outp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.3 nf=2 ad=1.74 as=1.74 pd=14.3 ps=14.3
xm_capn vss outn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2.3 nf=2 ad=1.74 as=1.74 pd=14.3 ps=14.3

* comparator sampling
* The comparator's input gates would be a third of c_rep and follow no MIM corner, so the
* comparator is reset to vref during pre and joins the capacitors only after the window. The
* charge sharing scales the difference but keeps its sign. The comparator stays joined through
* the read, until pre rises, so the sample gate's turn-off charge lands on c_rep rather than on
* the comparator's small inputs. A latch set by chop and cleared by pre gates the sample, so it
* stays low where pre falls and win rises on the same edge.
xi_held vdd vss chopb heldb held replica_nand
xi_heldb vdd vss preb held heldb replica_nand
xi_smp vdd vss held winb smpb replica_nand
xi_smpb vdd vss smpb smp replica_inv
xt_smpp vdd vss outp cmpp smp smpb replica_tg
xt_smpn vdd vss outn cmpn smp smpb replica_tg
* The reset gates open two slow inverter delays after pre falls, so the
* comparator's auto-zero has ended before their turn-off charge reaches its inputs.
xm_rstb_p rstslowb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_rstb_n rstslowb pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm_rst_p rstslow rstslowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xm_rst_n rstslow rstslowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt_cmprp vdd vss vref cmpp rstslow rstslowb replica_tg
xt_cmprn vdd vss vref cmpn rstslow rstslowb replica_tg

* wire loads (estimated, remove when drawn)
* The extracted integrator's, with the capacitor array's wiring on outp and outn.
cw1 outp vss 40f
cw2 outn vss 40f
cw3 oa vss 20f
cw4 ob vss 20f
cw5 nodea vss 70f

.ends replica
