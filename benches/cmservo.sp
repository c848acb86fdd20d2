Common-mode servo loop gain

.include ip/filter.spice

* bias and DAC at code 16, as in the filter
vdd vdd 0 {vdd}
vvref vrefs 0 0.9
rvref vrefs vref 100
iiref vdd iref 20u
ciref iref 0 0.5p
vpd pd 0 0
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4 0 {vdd}
vd3 d3 0 0
vd2 d2 0 0
vd1 d1 0 0
vd0 d0 0 0
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac
cwtune vtune 0 50f

* the filter and the servo as the top level connects them, with the loop broken at the second
* integrator's CMFB reference
* That pin is a pair of gates, so a voltage break there loads nothing. The
* inductor closes the loop at DC; from 1 kHz up the test source drives the pin through the capacitor.
vip inps 0 0.9
vin inns 0 0.9
rip inps inp 50
rin inns inn 50
xfilter vdd 0 inp inn outp outn vref vrs vtune vcn vcp vbn filter
xservo vdd 0 vref outp outn vbn pd vrefc cmservo
lbreak vrefc vrs 1k
cinj vrs vtest 1
vtest vtest 0 dc 0 ac 1

* the ADC sampler and the top level's wiring on vrefc
cloadp outp 0 0.3p
cloadn outn 0 0.3p
cwrefc vrefc 0 20f

.control
save v(vrefc) v(vrs) v(outp) v(outn) v(vref)
op
let cm_error_mv = ((v(outp) + v(outn))/2 - v(vref))*1000
let vrefc_shift_mv = (v(vrefc) - v(vref))*1000
print cm_error_mv vrefc_shift_mv
ac dec 50 1k 1g
* negative feedback: vrefc moves against the injected reference
let t = -v(vrefc)/v(vrs)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf when tdb=0 fall=1
meas ac ph_ugf find tph at=ugf
* drop the phase of a loop that is not negative feedback at 1 kHz, so the margin fails
if abs(tph[0]) > 90
  echo "servo loop gain is not negative feedback at 1 kHz"
  unlet ph_ugf
end
let ugf_mhz = ugf/1e6
let pm_deg = 180 + ph_ugf
let dc_gain_db = tdb[0]
print dc_gain_db ugf_mhz pm_deg
.endc
.end
