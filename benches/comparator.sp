Comparator gain and decision delay
.param cm=0.9 od=6m big=400m
vdd vdd 0 {vdd}
iiref vdd iref 20u
riref vdd iref 5meg
ciref vdd iref 0.5p
vpd pd 0 0
ven cal_en 0 {vdd}
xbias vdd 0 iref pd vbn vbp vcn vcp bias

* input drive through the replica's hold impedance
vdiff diff 0 dc 0 pwl(0 -402m 20n -402m 40n 6m 60n 6m 61n 402m 80n 402m 100n -6m 140n -6m)
einp inp0 0 vol='cm + v(diff)/2'
einn inn0 0 vol='cm - v(diff)/2'
rinp inp0 inp 2k
rinn inn0 inn 2k
xdut vdd 0 inp inn vbn cal_en out comparator

* next stage, a flop input
cload out 0 5f

* half-supply reference for timing
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

.options savecurrents=0
.control
save v(out) v(xdut.o2) v(half)

* DC gain at the trip point
dc vdiff -10m 10m 10u
let slope=deriv(v(xdut.o2))
let peak=vecmax(abs(slope))
let gain_db=20*log10(peak)
print gain_db
meas dc trip when v(xdut.o2)=v(half)
let trip_mv=trip*1000
print trip_mv

* decision at the end of a replica ramp
tran 20p 140n
meas tran t_rise when v(out)=v(half) rise=1 from=40n
meas tran t_fall when v(out)=v(half) fall=1 from=100n
let delay_rise_ns=(t_rise-40n)*1e9
let delay_fall_ns=(t_fall-100n)*1e9
print delay_rise_ns delay_fall_ns
.endc
.end
