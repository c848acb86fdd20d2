Model check: the calibration search on transistors, then the filter at the held code
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/filter.spice
.include @ROOT@/ip/soutra.spice

* One trial of the logic's sequence, from a precharged operating point. The window opens half a
* period before the step and closes half a period after it, chop swaps inside the step and stays
* high one period more, and the logic reads the comparator 1.5 periods after the window.
.param tclk=20n edge=0.2n
.param tstep={2*tclk}
.csparam level = {vdd}
.csparam topen = {tstep-tclk/2-edge}
.csparam tclose = {tstep+1.5*tclk+edge/2}
.csparam tread = {tstep+3*tclk}
.csparam tstop = {tstep+3*tclk+1n}

* analog top
xdut vdd 0 pinp pinn outp outn pref iref pd code4 code3 code2 code1 code0 pre step chop win cal_en cmp soutra

* supply and references
vsupply vdd 0 {vdd}
vvref vrefs 0 0.9
rvref vrefs pref 100
iiref vdd iref 20u
ciref iref 0 0.5p
vpd pd 0 0

* code pins at DC
vc4 code4 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* logic drive through 100 ohm
* The DC values switch the calibration path off for the analysis at the held code.
vcal cal0 0 dc 0 pwl(0 {vdd} 1 {vdd})
rcal cal0 cal_en 100
vpre pre0 0 dc 0 pwl(0 {vdd} {tstep-tclk/2} {vdd} {tstep-tclk/2+edge} 0)
rpre pre0 pre 100
vwin win0 0 dc 0 pwl(0 0 {tstep-tclk/2} 0 {tstep-tclk/2+edge} {vdd} {tstep+1.5*tclk} {vdd} {tstep+1.5*tclk+edge} 0)
rwin win0 win 100
vstep step0 0 dc 0 pwl(0 0 {tstep} 0 {tstep+edge} {vdd} {tstep+tclk} {vdd} {tstep+tclk+edge} 0)
rstep step0 step 100
vchop chop0 0 dc 0 pwl(0 0 {tstep+tclk/2} 0 {tstep+tclk/2+edge} {vdd} {tstep+2.5*tclk} {vdd} {tstep+2.5*tclk+edge} 0)
rchop chop0 chop 100

* input, 50 ohm per side
vinp sinp 0 dc 0.9 ac 1
rinp sinp pinp 50
vinn sinn 0 dc 0.9 ac 1 180
rinn sinn pinn 50

* ADC sampler load
coutp outp 0 0.3p
coutn outn 0 0.3p

.control
set noaskquit
save v(cmp) v(xdut.rampp) v(xdut.rampn) v(xdut.cmpp) v(xdut.cmpn) v(xdut.vpp) v(xdut.vpn) v(pinp) v(pinn) v(outp) v(outn)
let code = 16
let weight = 16
let cmpv = 0
let thr = 0
let start = 0
let stop = 0
let shared = 0
echo "start" > search.txt

* successive approximation from midscale, one window a bit
while weight > 0.75
  let l4 = level*(floor(code/16) - 2*floor(code/32))
  let l3 = level*(floor(code/8) - 2*floor(code/16))
  let l2 = level*(floor(code/4) - 2*floor(code/8))
  let l1 = level*(floor(code/2) - 2*floor(code/4))
  let l0 = level*(code - 2*floor(code/2))
  alter vc4 dc = $&l4
  alter vc3 dc = $&l3
  alter vc2 dc = $&l2
  alter vc1 dc = $&l1
  alter vc0 dc = $&l0
  tran 10p $&tstop 0 20p

  * Every reading starts invalid, so a failed measure cannot pass on an old value.
  let cmpv = -1
  let thr = 0
  let start = 0
  let stop = 0
  let shared = 0
  let tap = v(xdut.vpp) - v(xdut.vpn)
  let ramp = v(xdut.rampn) - v(xdut.rampp)
  let sample = v(xdut.cmpn) - v(xdut.cmpp)
  meas tran cmpv find v(cmp) at=$&tread
  meas tran thr find tap at=$&topen
  meas tran start find ramp at=$&topen
  meas tran stop find ramp at=$&tclose
  meas tran shared find sample at=$&tread
  echo "trial $&code $&cmpv $&thr $&start $&stop $&shared" >> search.txt

  * a high comparator output clears the trial bit
  if cmpv > level/2
    let code = code - weight
  end
  let weight = weight/2
  if weight > 0.75
    let code = code + weight
  end
end
echo "held $&code" >> search.txt

* filter at the held code, calibration path off
let l4 = level*(floor(code/16) - 2*floor(code/32))
let l3 = level*(floor(code/8) - 2*floor(code/16))
let l2 = level*(floor(code/4) - 2*floor(code/8))
let l1 = level*(floor(code/2) - 2*floor(code/4))
let l0 = level*(code - 2*floor(code/2))
alter vc4 dc = $&l4
alter vc3 dc = $&l3
alter vc2 dc = $&l2
alter vc1 dc = $&l1
alter vc0 dc = $&l0
ac dec 50 100k 1g
let gain = mag((v(outp) - v(outn))/(v(pinp) - v(pinn)))
wrdata response.txt gain
echo "end" >> search.txt
.endc
.end
