Integrator alone at code 16

* The bias, the DAC and the outside CMFB copy are schematics. Where they are cells of the
* configuration, signoff's copies replace these.
.include ../ip/bias.spice
.include ../ip/dac.spice
.include ../ip/cmfb.spice

* supply, references and power-down
vdd vdd 0 {vdd}
vref vrefs 0 0.9
rref vrefs vref 100
iiref vdd iref 20u
ciref iref 0 0.5p
vpd pd 0 0

* bias and DAC at code 16
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac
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

* CMFB loop of one integrator on the filter's output node
* The loop has its own bias and DAC, so its test current reaches no other integrator here.
vrefl vrefsl 0 0.9
rrefl vrefsl vrefl 100
iirefl vdd irefl 20u
cirefl irefl 0 0.5p
xbiasl vdd 0 irefl pd vbnl vbpl vcnl vcpl bias
xdacl vdd 0 vbpl vcpl vrefl d4 d3 d2 d1 d0 pd vtunel dac
cwtunel vtunel 0 50f
vipl inpsl 0 0.9
vinl innsl 0 0.9
ripl inpsl inpl 50
rinl innsl innl 50

* The integrator's own CMFB is off through its vbn pin, which feeds nothing else, and stays
* as node a's drain load. An outside copy senses the outputs and drives node a.
xloop vdd 0 inpl innl outpl outnl vrefl vtunel vcnl vcpl 0 integrator
xcmfbl vdd 0 outpl outnl vrefl vbnl cmfbx cmfb
val cmfba xloop.a 0

* output node load as in the filter: C2, the sampler and OTA3's inputs
xc2pl outpl 0 c2node
xc2nl outnl 0 c2node
cw2pl outpl 0 10f
cw2nl outnl 0 10f
cloadpl outpl 0 0.3p
cloadnl outnl 0 0.3p
vo3p o3p 0 0.9
vo3n o3n 0 0.9
xota3l vdd 0 outnl outpl o3p o3n vrefl vtunel vcnl vcpl vbnl integrator

* loop broken in current mode at node a
* The inductor closes the loop at DC. At AC the cmfb output drains into the large capacitor
* and the test current goes into node a, so T = -(returned current)/(injected current).
* 1 H and 1 uF give the same margin as 1 kH and 1 F, and keep the transient below solvable.
vtest test 0 dc 0 ac 1
lbreak cmfbx cmfba 1
cbreak cmfbx ret 1u
vret ret 0 0
gtest 0 cmfba test 0 1
hloop tl 0 vret -1

* C2 of ip/filter.spice: 32 unit plates a side
.subckt c2quad n vss
xu1 n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xu2 n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xu3 n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xu4 n vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends
.subckt c2node n vss
xq1 n vss c2quad
xq2 n vss c2quad
xq3 n vss c2quad
xq4 n vss c2quad
xq5 n vss c2quad
xq6 n vss c2quad
xq7 n vss c2quad
xq8 n vss c2quad
.ends

.control
set noaskquit
save outp2 outn2 vop#branch von#branch vtune tl outpl outnl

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

* CMFB loop gain, unity-gain frequency and the phase there
* Either measure fails without a 0 dB crossing, and so does the run.
ac dec 50 1meg 10g
let tldb = db(v(tl))
let tlph = 180/pi*cph(v(tl))
meas ac f_loop when tldb=0 fall=last
meas ac ph_loop find tlph at=f_loop

* drop the phase of a loop that is not negative feedback at 1 MHz
if abs(tlph[0]) > 90
  echo "CMFB loop gain is not negative feedback at 1 MHz"
  unlet ph_loop
end
let cmfb_ugf_mhz = f_loop/1e6
let cmfb_pm_deg = 180 + ph_loop
print cmfb_ugf_mhz cmfb_pm_deg
.endc
.end
