CMFB loop gain of the filter

.include ip/filter.spice
.include ip/cmfb.spice

* one filter with its own bias, dac at code 16, source, reference and load
.subckt bench vdd vss x1 x2 x3 x4 a1 a2 a3 a4
vref vrefs vss 0.9
rref vrefs vref 100
iiref vdd iref 20u
ciref iref vss 0.5p
vpd pd vss 0
xbias vdd vss iref pd vbn vbp vcn vcp bias
vd4 d4s vss {vdd}
vd3 d3s vss 0
vd2 d2s vss 0
vd1 d1s vss 0
vd0 d0s vss 0
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
xdac vdd vss vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac
cwtune vtune vss 50f
* common-mode servo, which sets the integrators' CMFB reference as in the top level
xservo vdd vss vref outp outn vbn pd vrefc cmservo
vip inps vss 0.9
vin inns vss 0.9
rip inps inp 50
rin inns inn 50

* filter with the cmfb outputs brought out
* The filter's vbn pin feeds nothing but the integrators' own cmfb amplifiers, so tying it to vss
* switches them off and leaves them as node a's drain load. An outside cmfb per ota drives
* x1..x4 from the filter's own nodes, and a1..a4 reach each ota's node a.
xfilter vdd vss inp inn outp outn vref vrefc vtune vcn vcp vss filter
xcmfb1 vdd vss xfilter.v1p xfilter.v1n vref vbn x1 cmfb
xcmfb2 vdd vss xfilter.v1p xfilter.v1n vref vbn x2 cmfb
xcmfb3 vdd vss xfilter.v1p xfilter.v1n vref vbn x3 cmfb
xcmfb4 vdd vss outp outn vrefc vbn x4 cmfb
va1 a1 xfilter.xota1.a 0
va2 a2 xfilter.xota2.a 0
va3 a3 xfilter.xota3.a 0
va4 a4 xfilter.xota4.a 0

* ADC sampler load
cloadp outp vss 0.3p
cloadn outn vss 0.3p
.ends

vdd vdd 0 {vdd}

* test source, one for both loops
* Each loop is broken in current mode at the cmfb output. An inductor closes it at DC, so the
* operating point is the filter's own. At AC the cmfb output drains into a large capacitor and
* the test current goes into node a, which holds because node a (a diode, near 1 kohm) sits far
* below the cmfb output resistance. The loop gain is T = -(returned current)/(injected current).
vtest test 0 dc 0 ac 1

* v1 loop, ota1 to ota3 broken together
* The three cells act on v1 as one loop, so all three are broken and fed alike. Their returned
* currents are equal because they share their inputs, and the sum is scaled by 1/3.
xv1 vdd 0 p1 p2 p3 q4 q1 q2 q3 q4 bench
lv1 p1 q1 1k
lv2 p2 q2 1k
lv3 p3 q3 1k
cv1 p1 r1 1
cv2 p2 r1 1
cv3 p3 r1 1
vr1 r1 0 0
gv1 0 q1 test 0 1
gv2 0 q2 test 0 1
gv3 0 q3 test 0 1
hv1 t1 0 vr1 -0.3333333333

* v2 loop, ota4 broken, v1 loops closed
xv2 vdd 0 s1 s2 s3 u4 s1 s2 s3 w4 bench
lw4 u4 w4 1k
cw4 u4 r2 1
vr2 r2 0 0
gw4 0 w4 test 0 1
hv2 t2 0 vr2 -1

* reference, the filter itself with its servo and loads
vrefr vrefsr 0 0.9
rrefr vrefsr vrefr 100
iirefr vdd irefr 20u
cirefr irefr 0 0.5p
vpdr pdr 0 0
xbiasr vdd 0 irefr pdr vbnr vbpr vcnr vcpr bias
vd4r d4sr 0 {vdd}
vd3r d3sr 0 0
vd2r d2sr 0 0
vd1r d1sr 0 0
vd0r d0sr 0 0
rd4r d4sr d4r 1k
rd3r d3sr d3r 1k
rd2r d2sr d2r 1k
rd1r d1sr d1r 1k
rd0r d0sr d0r 1k
xdacr vdd 0 vbpr vcpr vrefr d4r d3r d2r d1r d0r pdr vtunef dac
cwtunef vtunef 0 50f
vipr inpsr 0 0.9
vinr innsr 0 0.9
ripr inpsr inpr 50
rinr innsr innr 50
xref vdd 0 inpr innr outpr outnr vrefr vrefcr vtunef vcnr vcpr vbnr filter
xservor vdd 0 vrefr outpr outnr vbnr pdr vrefcr cmservo
cloadpr outpr 0 0.3p
cloadnr outnr 0 0.3p

.control
set noaskquit
save t1 t2 xref.v1p xref.v1n outpr outnr xref.xota1.a xref.xota4.a xv1.xfilter.v1p xv1.xfilter.v1n xv1.outp xv1.outn q1 xv2.xfilter.v1p xv2.xfilter.v1n xv2.outp xv2.outn w4

* check the broken copies hold the filter's operating point
op
let cm1_ref = (v(xref.v1p) + v(xref.v1n))/2
let cm2_ref = (v(outpr) + v(outnr))/2
let shifts = vector(6)
let shifts[0] = (v(xv1.xfilter.v1p) + v(xv1.xfilter.v1n))/2 - cm1_ref
let shifts[1] = (v(xv1.outp) + v(xv1.outn))/2 - cm2_ref
let shifts[2] = v(q1) - v(xref.xota1.a)
let shifts[3] = (v(xv2.xfilter.v1p) + v(xv2.xfilter.v1n))/2 - cm1_ref
let shifts[4] = (v(xv2.outp) + v(xv2.outn))/2 - cm2_ref
let shifts[5] = v(w4) - v(xref.xota4.a)
let op_shift_mv = 1000*vecmax(abs(shifts))
let vcm1_v = cm1_ref
let vcm2_v = cm2_ref
print vcm1_v vcm2_v op_shift_mv

* loop gains
ac dec 50 1meg 10g
let t1db = db(v(t1))
let t2db = db(v(t2))
let t1ph = 180/pi*cph(v(t1))
let t2ph = 180/pi*cph(v(t2))
let gain_v1_1mhz_db = t1db[0]
let gain_v2_1mhz_db = t2db[0]
print gain_v1_1mhz_db gain_v2_1mhz_db

* unity-gain frequency and phase there; either fails without a 0 dB crossing
meas ac f_v1 when t1db=0 fall=last
meas ac ph_v1 find t1ph at=f_v1
meas ac f_v2 when t2db=0 fall=last
meas ac ph_v2 find t2ph at=f_v2

* drop a phase whose loop is not negative at 1 MHz, so the margin fails
* A negative loop lags there, and a high-gain one by more than 90 degrees, while an inverted
* one leads. The sweep does not go lower, because at 10 kHz the break itself turned the
* v2 loop's phase to -160 degrees at ss_cold.
if t1ph[0] > 0
  echo "v1 loop gain is not negative feedback at 1 MHz"
  unlet ph_v1
end
if t2ph[0] > 0
  echo "v2 loop gain is not negative feedback at 1 MHz"
  unlet ph_v2
end
let ugf_v1_mhz = f_v1/1e6
let ugf_v2_mhz = f_v2/1e6
let pm_v1_deg = 180 + ph_v1
let pm_v2_deg = 180 + ph_v2
let pm_deg = (pm_v1_deg + pm_v2_deg - abs(pm_v1_deg - pm_v2_deg))/2
print ugf_v1_mhz pm_v1_deg ugf_v2_mhz pm_v2_deg
print pm_deg
.endc
.end
