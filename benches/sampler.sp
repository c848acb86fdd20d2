Comparator trip point at the replica's capacitors
* Every device outside the comparator carries mult=1e6. The kit divides only the mismatch
* by sqrt(mult), so the sampling network draws none and the trip point is the comparator's own.
.param tclk=20n edge=0.2n
.param tprev=10n
.param tpre={tprev+8*tclk}
.param tend={tpre+2*tclk}
.param dend=0 dprev=0.1 vcm=0.9
.csparam vddc={vdd}

* supply, reference current and vref
vdd vdd 0 {vdd}
iiref vdd iref 20u
ciref vdd iref 0.5p
vpd pd 0 0
ven cal_en 0 {vdd}
vvref vref0 0 {vcm}
rvref vref0 vref 50
xbias vdd 0 iref pd vbn vbp vcn vcp bias

* logic drive, two trials as the logic runs them
* pre falls as win rises, the ramp runs two periods, and chop stays high one period after it.
* The comparator samples from the window's end until pre rises again, half a period after the
* read, and pre then holds four periods. The first trial ends at dprev and leaves the
* comparator decided before the second.
vpre pre0 0 pwl(0 {vdd} {tprev} {vdd} {tprev+edge} 0 {tprev+4*tclk} 0 {tprev+4*tclk+edge} {vdd}
+ {tpre} {vdd} {tpre+edge} 0)
rpre pre0 pre 100
vwin win0 0 pwl(0 0 {tprev} 0 {tprev+edge} {vdd} {tprev+2*tclk} {vdd} {tprev+2*tclk+edge} 0
+ {tpre} 0 {tpre+edge} {vdd} {tend} {vdd} {tend+edge} 0)
rwin win0 win 100
vchop chop0 0 pwl(0 0 {tprev+tclk} 0 {tprev+tclk+edge} {vdd} {tprev+3*tclk} {vdd} {tprev+3*tclk+edge} 0
+ {tpre+tclk} 0 {tpre+tclk+edge} {vdd} {tend+tclk} {vdd} {tend+tclk+edge} 0)
rchop chop0 chop 100

* ramp end levels, set while the window is shut, and the precharge taps
vendp endp 0 pwl(0 {vcm+dprev/2} {tprev+5*tclk} {vcm+dprev/2} {tprev+5*tclk+1n} {vcm+dend/2})
vendn endn 0 pwl(0 {vcm-dprev/2} {tprev+5*tclk} {vcm-dprev/2} {tprev+5*tclk+1n} {vcm-dend/2})
vtapp tapp 0 {vcm+0.201}
vtapn tapn 0 {vcm-0.201}

* local phases, as the replica's
xmpreb_p preb pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmpreb_n preb pre 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1e6
xmwinb_p winb win vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmwinb_n winb win 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1e6
xmchopb_p chopb chop vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.74 ps=6.74 mult=1e6
xmchopb_n chopb chop 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmchopd_p chopd chopb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.87 as=0.87 pd=6.74 ps=6.74 mult=1e6
xmchopd_n chopd chopb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmheld_pa held chopb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmheld_pb held heldb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmheld_na held chopb heldx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmheld_nb heldx heldb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmheldb_pa heldb preb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmheldb_pb heldb held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmheldb_na heldb preb heldbx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmheldb_nb heldbx held 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmsmpb_pa smpb held vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmsmpb_pb smpb winb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmsmpb_na smpb held smpx 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmsmpb_nb smpx winb 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmsmp_p smp smpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1e6
xmsmp_n smp smpb 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=1e6

* window gates from the ramp end levels
xmwinp_n endp win outp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmwinp_p endp winb outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1e6
xmwinn_n endn win outn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmwinn_p endn winb outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1e6

* precharge gates to the taps
xmprep_n tapn pre outp 0 sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1e6
xmprep_p tapn preb outp vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=7.02 ps=7.02 mult=1e6
xmpren_n tapp pre outn 0 sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.35 ad=0.464 as=0.464 pd=3.78 ps=3.78 mult=1e6
xmpren_p tapp preb outn vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 ad=0.928 as=0.928 pd=7.02 ps=7.02 mult=1e6

* replica capacitors, one side each
xcp1 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp2 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp3 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp4 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp5 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp6 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp7 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp8 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcp9 outp 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcptrim outp 0 sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 mult=1e6
xmcapp 0 outp 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2.3 ad=0.87 as=0.87 pd=7.16 ps=7.16 mult=1e6
cwp outp 0 20f
xcn1 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn2 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn3 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn4 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn5 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn6 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn7 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn8 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcn9 outn 0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 mult=1e6
xcntrim outn 0 sky130_fd_pr__cap_mim_m3_1 w=3.55 l=3.55 mult=1e6
xmcapn 0 outn 0 0 sky130_fd_pr__nfet_01v8_lvt w=3 l=2.3 ad=0.87 as=0.87 pd=7.16 ps=7.16 mult=1e6
cwn outn 0 20f

* sample gates, and the reset to vref during pre through two slow inverters
xmrstb_p rstslowb pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1e6
xmrstb_n rstslowb pre 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1e6
xmrst_p rstslow rstslowb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.244 as=0.244 pd=2.26 ps=2.26 mult=1e6
xmrst_n rstslow rstslowb 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 mult=1e6
xmsmpp_n outp smp cmpp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmsmpp_p outp smpb cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1e6
xmsmpn_n outn smp cmpn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmsmpn_p outn smpb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1e6
xmrstp_n vref rstslow cmpp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmrstp_p vref rstslowb cmpp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1e6
xmrstn_n vref rstslow cmpn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 mult=1e6
xmrstn_p vref rstslowb cmpn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1e6

* comparator, read by a flop
xcmp vdd 0 cmpp cmpn vbn cal_en pre cmp comparator
cflop cmp 0 5f

.control
* vectors in the constant plot outlast each analysis
let half = vddc/2
let thr = 0.402
let tend = 210n
let tread = 240n
let least = 0.006*thr
let low = -32m
let high = 32m
let mid = 0
let count = 0
let trip = 0
let trip_mv = 0
let trip_pct = 0
let trip_edge = 0
let dtest = 0
let dother = 0
let late = 0
let decide_rise_ns = 0
let decide_fall_ns = 0
let high_read = 0
let low_read = 0
save v(cmp)

* bisect the trip point, twelve halvings of a fixed range, each trial after a high decision
while count < 12
  let mid = (low + high)/2
  alterparam dend = $&mid
  reset
  tran 20p 241n
  meas tran decision find v(cmp) at=240n
  if decision > half
    let high = mid
  else
    let low = mid
  end
  echo "sampler: step $&count dend = $&mid V, cmp = $&decision V"
  let count = count + 1
end
let trip = (low + high)/2
let trip_mv = trip*1000
let trip_pct = trip/thr*100
let trip_edge = (trip lt -31.9m) + (trip gt 31.9m)
print trip_mv trip_pct trip_edge

* decision time at a quarter code step either side of the trip point, after a decision the
* other way, to within 5% of the supply from the rail it settles on
let dtest = trip + least
let dother = -0.1
alterparam dend = $&dtest
alterparam dprev = $&dother
reset
tran 20p 241n
let wrong = v(cmp) lt 0.95*vddc
let late = vecmax(time*wrong*(time gt tend)*(time le tread))
let decide_rise_ns = (late - tend)*1e9
if late < tend
  let decide_rise_ns = 0
end
meas tran cmp_read find v(cmp) at=240n
let high_read = cmp_read

let dtest = trip - least
let dother = 0.1
alterparam dend = $&dtest
alterparam dprev = $&dother
reset
tran 20p 241n
let wrong = v(cmp) gt 0.05*vddc
let late = vecmax(time*wrong*(time gt tend)*(time le tread))
let decide_fall_ns = (late - tend)*1e9
if late < tend
  let decide_fall_ns = 0
end
meas tran cmp_read find v(cmp) at=240n
let low_read = cmp_read
let read_ok = (high_read gt half)*(low_read lt half)
print decide_rise_ns decide_fall_ns read_ok
.endc
.end
