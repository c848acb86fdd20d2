Replica drift with a zero step
.param tclk=20n edge=0.2n tpre=250n
.param tstep={tpre+3*tclk}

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

* logic drive as the logic's: pre falls half a period before the step and win half a period
* after it, so the ramp runs two periods, and chop swaps at the falling edge inside the step
* The ramp starts fifteen periods after cal_en, as in the logic, so the ladder has settled.
ven en0 0 pwl(0 0 2n 0 {2n+edge} {vdd})
ren en0 cal_en 100
vpre pre0 0 pwl(0 0 {tpre} 0 {tpre+edge} {vdd} {tstep-tclk/2} {vdd} {tstep-tclk/2+edge} 0)
rpre pre0 pre 100
vstep step0 0 pwl(0 0 {tstep} 0 {tstep+edge} {vdd} {tstep+tclk} {vdd} {tstep+tclk+edge} 0)
rstep step0 step 100
vchop chop0 0 pwl(0 0 {tstep+tclk/2} 0 {tstep+tclk/2+edge} {vdd} {tstep+2.5*tclk} {vdd} {tstep+2.5*tclk+edge} 0)
rchop chop0 chop 100
vwin win0 0 pwl(0 0 {tstep-tclk/2} 0 {tstep-tclk/2+edge} {vdd} {tstep+1.5*tclk} {vdd} {tstep+1.5*tclk+edge} 0)
rwin win0 win 100

* real ladder for the threshold taps
xladder vdd 0 vref vbn cal_en vsp vsn vpp vpn ladder

* zero step: both step inputs from vref through one ladder unit, as the taps
xrzp vref vzp 0 sky130_fd_pr__res_high_po w=5.73 l=5.81
xrzn vref vzn 0 sky130_fd_pr__res_high_po w=5.73 l=5.81
xrep vdd 0 vtune vcn vbn vref vzp vzn vpp vpn pre step chop win cal_en outp outn cmpp cmpn replica

* comparator load on the replica outputs
xcmp vdd 0 cmpp cmpn vbn cal_en pre cmp comparator

.control
save v(outp) v(outn) v(vpp) v(vpn)
tran 10p 345n 0 20p

* precharged difference at the end of pre, then at the end of the ramp
* The comparator joins the capacitors after the window and shares their charge, which scales
* the difference but not its sign, so the drift is read before it joins.
meas tran vpp_end find v(vpp) at=299.8n
meas tran vpn_end find v(vpn) at=299.8n
meas tran outp_pre find v(outp) at=299.8n
meas tran outn_pre find v(outn) at=299.8n
meas tran outp_dec find v(outp) at=340.1n
meas tran outn_dec find v(outn) at=340.1n
let thr = vpp_end - vpn_end
let drift_pct = (outn_dec - outp_dec - outn_pre + outp_pre)/thr*100
let precharge_offset_pct = (outn_pre - outp_pre - thr)/thr*100
print drift_pct precharge_offset_pct
.endc
.end
