Comparator gain and decision delay
.param cm=0.9 od=6m big=402m tclk=20n edge=0.2n
vdd vdd 0 {vdd}
iiref vdd iref 20u
ciref vdd iref 0.5p
vpd pd 0 0
ven cal_en 0 {vdd}
xbias vdd 0 iref pd vbn vbp vcn vcp bias

* auto-zero phases as the logic's: pre holds four periods after each decision and falls two
* periods before the inputs join the capacitors
vpre pre0 0 pwl(0 {vdd} 10n {vdd} {10n+edge} 0
+ 70n 0 {70n+edge} {vdd} 150n {vdd} {150n+edge} 0
+ 270n 0 {270n+edge} {vdd} 350n {vdd} {350n+edge} 0
+ 440n 0 {440n+edge} {vdd} 520n {vdd} {520n+edge} 0)
rpre pre0 pre 100

* input drive through the replica's hold impedance
* A full-scale decision the other way comes before each small one. The last ramp is slow
* enough for the gain and the trip point to read as static.
vdiff diff 0 dc 0 pwl(0 0 20n 0 21n {-big} 60n {-big} 61n 0 190n 0 191n {od}
+ 230n {od} 231n {big} 260n {big} 261n 0 390n 0 391n {-od} 430n {-od} 431n 0
+ 540n 0 541n -2m 940n 2m)
einp inp0 0 vol='cm + v(diff)/2'
einn inn0 0 vol='cm - v(diff)/2'
rinp inp0 inp 2k
rinn inn0 inn 2k
xdut vdd 0 inp inn vbn cal_en pre out comparator

* next stage, a flop input
cload out 0 5f

* half-supply reference for timing
rhalf1 vdd half 1meg
rhalf2 half 0 1meg

.options savecurrents=0
.control
save v(out) v(xdut.o2) v(half) v(diff)
tran 20p 945n

* decision after the inputs join, rising then falling, to within 5% of the supply
let late=vecmax(time*(v(out) lt 0.95*v(half)*2)*(time gt 190n)*(time lt 230n))
let delay_rise_ns=(late-190n)*1e9
if late < 190n
  let delay_rise_ns=0
end
let late=vecmax(time*(v(out) gt 0.05*v(half)*2)*(time gt 390n)*(time lt 430n))
let delay_fall_ns=(late-390n)*1e9
if late < 390n
  let delay_fall_ns=0
end
print delay_rise_ns delay_fall_ns

* gain and trip point on the slow ramp after auto-zero, 10 uV/ns
meas tran trip find v(diff) when v(out)=v(half) cross=last from=541n to=940n
let trip_mv=trip*1000
let window=(time gt 545n)*(time lt 935n)
let peak=vecmax(abs(deriv(v(xdut.o2))*window))/1e4
let gain_db=20*log10(peak)
print gain_db trip_mv
.endc
.end
