Filter common mode against vref

.include ip/filter.spice

* supply, references and power-down
vdd vdd 0 {vdd}
vvref vrefs 0 0.9
rvref vrefs vref 100
iiref vdd iref 20u
ciref iref 0 0.5p
* power-down released at 5 ns for the start-up transient; the operating points take the DC value
vpd pd 0 dc 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

* bias and DAC at code 16
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4s 0 {vdd}
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac

* filter and common-mode servo, as the analog top connects them
xfilter vdd 0 inp inn outp outn vref vrefc vtune vcn vcp vbn filter
xservo vdd 0 vref outp outn vbn pd vrefc cmservo

* the analog top's wire loads
cwtune vtune 0 60f
cwbn vbn 0 30f
cwcn vcn 0 30f
cwcp vcp 0 30f
cwrefc vrefc 0 20f

* 50 ohm sources at 0.9 V and the ADC sampler
vip inps 0 0.9
vin inns 0 0.9
rip inps inp 50
rin inns inn 50
cloadp outp 0 0.3p
cloadn outn 0 0.3p

* one more integrator, outputs held at 0.9 V, to read gm against its input common mode
* It comes last, so the filter's devices keep the draws that they have without it.
vgp gps 0 dc 0.9 ac 0.5
vgn gns 0 dc 0.9 ac -0.5
rgp gps ginp 50
rgn gns ginn 50
vgop gop 0 0.9
vgon gon 0 0.9
xgm vdd 0 ginp ginn gop gon vref vtune vcn vcp vbn integrator

* a copy of the servo, its sensing gates driven differentially, to read their load on C2
* Its output is held at 0.9 V, which keeps its pairs where the servo's own sit.
vsp sps 0 dc 0.9 ac 0.5
vsn sns 0 dc 0.9 ac -0.5
vsr srefc 0 0.9
xsense vdd 0 vref sps sns vbn pd srefc cmservo

.control
set noaskquit

save i(vsp) i(vsr) v(vref) v(xfilter.v1p) v(xfilter.v1n) v(outp) v(outn) v(vrefc) i(vgop) i(vgon)

* keep the figures in the constant plot, which outlives each analysis
setplot const
let cm_out_mv = 0
let gm_mid = 0
let gm_high = 0
let gm_low = 0
let sense_ff = 0
let i_rest = 0
let i_cm = 0
let i_swing = 0
let i_swing_cm = 0

* common mode of both filter nodes against vref
op
let cm_v1_mv = 1000*((v(xfilter.v1p) + v(xfilter.v1n))/2 - v(vref))
let const.cm_out_mv = 1000*((v(outp) + v(outn))/2 - v(vref))
let vrefc_shift_mv = 1000*(v(vrefc) - v(vref))
print cm_v1_mv cm_out_mv vrefc_shift_mv

* short-circuit gm per half at 1 MHz, input common mode 5 mV above and below 0.9 V
ac lin 1 1e6 1e6
let const.gm_mid = real(i(vgon) - i(vgop))
alter vgp dc = 0.905
alter vgn dc = 0.905
ac lin 1 1e6 1e6
let const.gm_high = real(i(vgon) - i(vgop))
alter vgp dc = 0.895
alter vgn dc = 0.895
ac lin 1 1e6 1e6
let const.gm_low = real(i(vgon) - i(vgop))

* sensing load per side at 1 MHz
let const.sense_ff = -1e15*imag(i(vsp))/(2*pi*1e6*0.5)

* the sensing's null at the peak of a 200 mVppd output against its null at rest, each found from
* the current into the held output at the common mode and 1 mV above
op
let const.i_rest = i(vsr)
alter vsp dc = 0.901
alter vsn dc = 0.901
op
let const.i_cm = i(vsr)
alter vsp dc = 0.95
alter vsn dc = 0.85
op
let const.i_swing = i(vsr)
alter vsp dc = 0.951
alter vsn dc = 0.851
op
let const.i_swing_cm = i(vsr)
setplot const
let gm_us = 1e6*gm_mid
let gm_cm_pct_per_mv = 100*(gm_high - gm_low)/gm_mid/10
print gm_us gm_cm_pct_per_mv
let swing_cm_mv = i_rest/(i_cm - i_rest) - i_swing/(i_swing_cm - i_swing)
print sense_ff swing_cm_mv

* the output node's common mode moves gm3 alone, and the cutoff with unit sensitivity
let cm_fc_pct = gm_cm_pct_per_mv*cm_out_mv
print cm_fc_pct

* start-up from power-down: the last time that the output's common mode is 1 mV off its end value
* A servo that acts on the first node's integrators too holds the outputs high here.
tran 1n 2u
linearize v(outp) v(outn) v(vref)
let cm = (v(outp) + v(outn))/2
let cm_end = cm[length(cm) - 1]
let start_cm_mv = 1000*(cm_end - v(vref)[length(cm) - 1])
let off = abs(cm - cm_end)
let last = 0
let k = 0
while k < length(cm)
  if off[k] > 1e-3
    let last = k
  end
  let k = k + 1
end
let settle_ns = 1e9*time[last] - 5.2
print start_cm_mv settle_ns
.endc
.end
