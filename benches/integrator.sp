Integrator alone at code 16

* supply, references and power-down
vdd vdd 0 {vdd}
vref vrefs 0 0.9
rref vrefs vref 100
iiref vdd iref 20u
riref iref 0 5meg
ciref iref 0 0.5p
vpd pd 0 0

* bias and DAC at code 16
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune vtuner dac
cwtune vtune 0 50f

* integrator with outputs held at vref, driven at 50 mV per side
vip inps 0 dc 0.9 ac 0.5 sin(0.9 0.05 1meg)
vin inns 0 dc 0.9 ac -0.5 sin(0.9 -0.05 1meg)
rip inps inp 50
rin inns inn 50
vop outp 0 0.9
von outn 0 0.9
xheld vdd 0 inp inn outp outn vref vtune vcn vcp vbn integrator

* integrator with free outputs for the DC gain
vip2 inp2s 0 dc 0.9 ac 0.5
vin2 inn2s 0 dc 0.9 ac -0.5
rip2 inp2s inp2 50
rin2 inn2s inn2 50
xfree vdd 0 inp2 inn2 outp2 outn2 vref vtune vcn vcp vbn integrator

.control
set noaskquit
save outp2 outn2 vop#branch von#branch vtune

* gm per half and excess phase at 40 MHz
ac lin 1 1e6 1e6
let gm_us = 1e6*real(i(von) - i(vop))
ac lin 1 40e6 40e6
let excess_phase_deg = -180/pi*cph(i(von) - i(vop))
let gm_us = ac1.gm_us
print gm_us excess_phase_deg

* differential DC gain
ac lin 1 10 10
let dc_gain_db = db(v(outp2) - v(outn2))
print dc_gain_db

* third harmonic of the differential output current
tran 2n 2u 1u
let vtune_v = v(vtune)[0]
print vtune_v
linearize
let id = i(von) - i(vop)
let w = 2*pi*1e6
let c1 = mean(id*cos(w*time))
let s1 = mean(id*sin(w*time))
let c3 = mean(id*cos(3*w*time))
let s3 = mean(id*sin(3*w*time))
let hd3_dbc = 10*log10((c3^2 + s3^2)/(c1^2 + s1^2))
print hd3_dbc
.endc
.end
