Calibration ladder, levels, start and loop margin

* supply, reference current and vref
vdd vdd 0 {vdd}
iiref vdd iref 20u
ciref vdd iref 0.5p
vpd pd 0 0
vvref vref0 0 0.9
rvref vref0 vref 50
xbias vdd 0 iref pd vbn vbp vcn vcp bias

* ladder switched on as the logic does, loaded by the replica's step and precharge gates
ven en0 0 pwl(0 0 20n 0 20.2n {vdd})
ren en0 cal_en 100
xlad vdd 0 vref vbn cal_en vsp vsn vpp vpn ladder
cvsp vsp 0 20f
cvsn vsn 0 20f
cvpp vpp 0 20f
cvpn vpn 0 20f

* two held copies for the loop gain
* The loop runs through the feed gates (vg) and the reference node (vx). An AC current into vx
* gives the closed-loop impedance, and the same with vg frozen by a large capacitor gives the
* open-loop one, which leaves the operating point alone. Blackman's relation then gives the
* loop gain T = z_open/z_closed - 1.
vena ena 0 {vdd}
xa vdd 0 vref vbn ena vspa vsna vppa vpna ladder
xb vdd 0 vref vbn ena vspb vsnb vppb vpnb ladder
cfreeze xb.vg vdd 1
iinja 0 xa.vx dc 0 ac 1
iinjb 0 xb.vx dc 0 ac 1

.control
save v(vpp) v(vpn) v(vsp) v(vsn) v(xa.vx) v(xb.vx)

* levels and start after cal_en rises
tran 20p 600n 0 50p
let thr = v(vpp) - v(vpn)
let stepv = v(vsp) - v(vsn)
meas tran thr_end find thr at=590n
meas tran step_end find stepv at=590n
let thr_mv = thr_end*1000
let step_mv = step_end*1000
let level_ratio = thr_end/step_end
let ratio_err_pct = 100*(level_ratio/5.0 - 1)
let band = 0.001*thr_end
let settle_err = abs(thr - thr_end)
meas tran t_in when settle_err=band fall=last
let settle_ns = (t_in - 20n)*1e9
print thr_mv step_mv level_ratio ratio_err_pct settle_ns

* loop gain by Blackman's relation
ac dec 50 1k 2g
let zc = v(xa.vx)
let zo = v(xb.vx)
let loop = zo/zc - 1
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let loop_dc_db = loop_db[0]
meas ac f_unity when loop_db=0 fall=1
meas ac ph_unity find loop_ph at=f_unity
let pm_deg = 180 + ph_unity
let f_unity_mhz = f_unity/1e6
print loop_dc_db f_unity_mhz pm_deg
.endc
.end
