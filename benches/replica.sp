Replica CMFB loop inside the window
.csparam vddc={vdd}

* supply, reference current and vref
vdd vdd 0 {vdd}
iiref vdd iref 20u
ciref vdd iref 0.5p
vpd pd 0 0
vvref vref0 0 0.9
rvref vref0 vref 50

* bias and DAC at code 16
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac
cwtune vtune 0 60f
* gate load of the filter's four integrators on the tuning line
cfilter vtune 0 0.9p

* logic levels inside the ramp (win high, pre low), chop set by the control section
ven en0 0 {vdd}
ren en0 cal_en 100
vpre pre0 0 0
rpre pre0 pre 100
vstep step0 0 {vdd}
rstep step0 step 100
vchop chop0 0 0
rchop chop0 chop 100
vwin win0 0 {vdd}
rwin win0 win 100

* ladder, replica and its comparator
xladder vdd 0 vref vbn cal_en vsp vsn vpp vpn ladder
xrep vdd 0 vtune vcn vbn vref vsp vsn vpp vpn pre step chop win cal_en outp outn cmpp cmpn replica
xcmp vdd 0 cmpp cmpn vbn cal_en pre cmp comparator

* window state at DC
* Inside the window the sense node and both outputs have no DC path, so inductors hold them
* where the window opens from (outputs on the precharge taps, sense node on vref as the reset
* left it). They are above 600 Mohm from 100 kHz up, so the loop is free at AC. With share at 1
* the outputs sit at vref instead, as at the end of the ramp.
vshare share 0 0
bholdp holdp 0 v=v(vpn) + v(share)*(v(vref) - v(vpn))
bholdn holdn 0 v=v(vpp) + v(share)*(v(vref) - v(vpp))
lholdp holdp outp 1k
lholdn holdn outn 1k
lholdcm vref xrep.xcmfb.cm 1k

* loop break in current mode at node a
* The replica's own cmfb stays in place, so every node keeps its real load. A copy fed from
* buffers of the nodes that xcmfb senses returns its current into a large capacitor, and the
* same current is taken out of node a, which cancels the own cmfb's drive at AC. The test
* current goes into node a, and T = -(returned current)/(injected current). If xcmfb is moved
* to other nodes, the copy's inputs must follow.
ecopyp copyp 0 xrep.oa 0 1
ecopyn copyn 0 xrep.ob 0 1
ecopybias copybias 0 xrep.vbnr 0 1
ecopya copya 0 xrep.nodea 0 1
vcopyrst copyrst 0 0
vcopyrstb copyrstb 0 {vdd}
xcopy vdd 0 copyp copyn vref copybias copyout copyrst copyrstb replica_cmfb
lholdcopy vref xcopy.cm 1k
lcopy copya copyout 1k
ccopy copyout ret 1
vret ret 0 0
fcancel xrep.nodea 0 vret 1
vtest test 0 dc 0 ac 1
gtest 0 xrep.nodea test 0 1

.control
save vret#branch outp outn xrep.xcmfb.cm xrep.nodea

* operating point the window opens from
op
let vcm_out_v = (v(outp) + v(outn))/2
let vnodea_v = v(xrep.nodea)
let vsense_v = v(xrep.xcmfb.cm)
print vcm_out_v vnodea_v vsense_v

* four states, each with its own names
* A failed measure leaves an older vector of the same name alive, so no name is reused and
* a state without a 0 dB crossing voids the run.
ac dec 50 100k 10g
let t0db = db(-i(vret))
let t0ph = 180/pi*cph(-i(vret))
meas ac f0 when t0db=0 fall=last
meas ac ph0 find t0ph at=f0
if abs(t0ph[0]) > 90
  echo "loop gain is not negative feedback at 100 kHz, threshold levels, chop low"
  unlet ph0
end

alter vchop dc=$&vddc
ac dec 50 100k 10g
let t1db = db(-i(vret))
let t1ph = 180/pi*cph(-i(vret))
meas ac f1 when t1db=0 fall=last
meas ac ph1 find t1ph at=f1
if abs(t1ph[0]) > 90
  echo "loop gain is not negative feedback at 100 kHz, threshold levels, chop high"
  unlet ph1
end

alter vshare dc=1
ac dec 50 100k 10g
let t2db = db(-i(vret))
let t2ph = 180/pi*cph(-i(vret))
meas ac f2 when t2db=0 fall=last
meas ac ph2 find t2ph at=f2
if abs(t2ph[0]) > 90
  echo "loop gain is not negative feedback at 100 kHz, crossing, chop high"
  unlet ph2
end

alter vchop dc=0
ac dec 50 100k 10g
let t3db = db(-i(vret))
let t3ph = 180/pi*cph(-i(vret))
meas ac f3 when t3db=0 fall=last
meas ac ph3 find t3ph at=f3
if abs(t3ph[0]) > 90
  echo "loop gain is not negative feedback at 100 kHz, crossing, chop low"
  unlet ph3
end

* margins, the lower chop state at each level
let gain_100k_db = ac1.t0db[0]
let ugf_chop0_mhz = ac1.f0/1e6
let ugf_chop1_mhz = ac2.f1/1e6
let ugf_cross_mhz = ac3.f2/1e6
let pm_chop0_deg = 180 + ac1.ph0
let pm_chop1_deg = 180 + ac2.ph1
let pm_cross_chop1_deg = 180 + ac3.ph2
let pm_cross_chop0_deg = 180 + ph3
let cmfb_pm_deg = (pm_chop0_deg + pm_chop1_deg - abs(pm_chop0_deg - pm_chop1_deg))/2
let cmfb_pm_cross_deg = (pm_cross_chop0_deg + pm_cross_chop1_deg - abs(pm_cross_chop0_deg - pm_cross_chop1_deg))/2
print gain_100k_db ugf_chop0_mhz pm_chop0_deg ugf_chop1_mhz pm_chop1_deg
print ugf_cross_mhz pm_cross_chop1_deg pm_cross_chop0_deg
print cmfb_pm_deg cmfb_pm_cross_deg
rusage time
.endc
.end
