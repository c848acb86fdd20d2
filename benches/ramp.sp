Replica ramp against the filter
.include ip/filter.spice
* The window opens fifteen periods after cal_en, as in the logic, so vtune and the ladder have settled.
.param tclk=20n edge=0.2n tpre=250n
.param tstep={tpre+3*tclk}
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

* filter at the same code, 50 ohm sources and the sampler load
vinp sinp 0 dc 0.9 ac 0.5
vinn sinn 0 dc 0.9 ac -0.5
rinp sinp finp 50
rinn sinn finn 50
xfilter vdd 0 finp finn foutp foutn vref vrefc vtune vcn vcp vbn filter
xservo vdd 0 vref foutp foutn vbn pd vrefc cmservo
cfoutp foutp 0 0.3p
cfoutn foutn 0 0.3p

* logic drive as the logic's: pre falls half a period before the step, win half a period after it,
* and chop swaps at the falling edge inside the step and stays high while the comparator samples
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

* replica on the filter's tuning line, as in the top level
xladder vdd 0 vref vbn cal_en vsp vsn vpp vpn ladder
xrep vdd 0 vtune vcn vbn vref vsp vsn vpp vpn pre step chop win cal_en outp outn cmpp cmpn replica
xcmp vdd 0 cmpp cmpn vbn cal_en pre cmp comparator

.control
* sweep vectors live in the constant plot, so they outlast each analysis
let fcs = vector(32)*0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let errs = vector(2)*0
let code = 0
let low = 0
let trial = 0
let base = 0
let code40 = 0
let rlow = 0

save v(foutp) v(foutn) v(finp) v(finn) v(outp) v(outn) v(vpp) v(vpn) v(vtune)

* filter cutoff at code 16
ac dec 200 1meg 200meg
let gain = db((v(foutp) - v(foutn))/(v(finp) - v(finn)))
let gain_dc = gain[0]
meas ac fc when gain=gain_dc-3.0103 fall=1
let fc_mhz = fc/1e6
let fc_err_pct = (fc/40e6 - 1)*100
print fc_mhz fc_err_pct

* replica ramp over one window
tran 10p 345n 0 20p
meas tran vtune_v find v(vtune) at=299n
let tap = v(vpp) - v(vpn)
let ramp = v(outn) - v(outp)
meas tran thr find tap at=299.8n
meas tran start find ramp at=299.8n
meas tran stop find ramp at=340.1n
let ramp_err_pct = (start - stop - thr)/thr*100
let trim_err_pct = ramp_err_pct - ac1.fc_err_pct
print vtune_v ramp_err_pct trim_err_pct

* filter cutoff at every code
let code = 0
while code < 32
  let b4 = vddc*(floor(code/16) - 2*floor(code/32))
  let b3 = vddc*(floor(code/8) - 2*floor(code/16))
  let b2 = vddc*(floor(code/4) - 2*floor(code/8))
  let b1 = vddc*(floor(code/2) - 2*floor(code/4))
  let b0 = vddc*(code - 2*floor(code/2))
  alter vd4 dc=$&b4
  alter vd3 dc=$&b3
  alter vd2 dc=$&b2
  alter vd1 dc=$&b1
  alter vd0 dc=$&b0
  ac dec 100 5meg 150meg
  let gain = db((v(foutp) - v(foutn))/(v(finp) - v(finn)))
  let gain_dc = gain[0]
  meas ac fcode when gain=gain_dc-3.0103 fall=1
  let fcs[code] = fcode
  let code = code + 1
end

* bracket 40 MHz between two codes
let code = 0
while code < 31
  if fcs[code] < 40e6
    let low = code
  end
  let code = code + 1
end
let code40 = low + (40e6 - fcs[low])/(fcs[low+1] - fcs[low])

* replica at the two codes around the filter's 40 MHz code plus half a code
let rlow = floor(code40 + 0.5)
if rlow > 30
  let rlow = 30
end
let trial = 0
while trial < 2
  let code = rlow + trial
  let b4 = vddc*(floor(code/16) - 2*floor(code/32))
  let b3 = vddc*(floor(code/8) - 2*floor(code/16))
  let b2 = vddc*(floor(code/4) - 2*floor(code/8))
  let b1 = vddc*(floor(code/2) - 2*floor(code/4))
  let b0 = vddc*(code - 2*floor(code/2))
  alter vd4 dc=$&b4
  alter vd3 dc=$&b3
  alter vd2 dc=$&b2
  alter vd1 dc=$&b1
  alter vd0 dc=$&b0
  tran 10p 345n 0 20p
  let tap = v(vpp) - v(vpn)
  let ramp = v(outn) - v(outp)
  meas tran sthr find tap at=299.8n
  meas tran sstart find ramp at=299.8n
  meas tran sstop find ramp at=340.1n
  let errs[trial] = (sstart - sstop - sthr)/sthr*100
  let trial = trial + 1
end

* crossing code less the half code that centres the search, and the cutoff it implies
let code_zero = rlow + errs[0]/(errs[0] - errs[1])
let code_centre = code_zero - 0.5
let base = floor(code_centre)
if base < 0
  let base = 0
end
if base > 30
  let base = 30
end
let fc_zero = fcs[base] + (code_centre - base)*(fcs[base+1] - fcs[base])
let ramp_low_err_pct = errs[0]
let ramp_high_err_pct = errs[1]
let tracking_err_pct = (fc_zero/40e6 - 1)*100
print code40 code_zero ramp_low_err_pct ramp_high_err_pct tracking_err_pct
.endc
.end
