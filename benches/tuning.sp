Tuning sweep of one integrator over the DAC codes

* supply, references and power-down
vdd vdd 0 {vdd}
vref vrefs 0 0.9
rref vrefs vref 100
iiref vdd iref 20u
riref iref 0 5meg
ciref iref 0 0.5p
vpd pd 0 0

* bias and tuning DAC, code pins driven at DC
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4s 0 0
vd3 d3s 0 0
vd2 d2s 0 0
vd1 d1s 0 0
vd0 d0s 0 0
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune vtuner dac
cwtune vtune 0 50f

* one integrator, outputs held at vref to read the short-circuit transconductance
vip inps 0 dc 0.9 ac 0.5
vin inns 0 dc 0.9 ac -0.5
rip inps inp 50
rin inns inn 50
vop outp 0 0.9
von outn 0 0.9
xint vdd 0 inp inn outp outn vref vtune vcn vcp vbn integrator

.options savecurrents=0
.control
set noaskquit
op
setplot const
let vsup = op1.v(vdd)
let gmv = vector(32)*0
let vtv = vector(32)*0
let mgv = vector(32)*0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  * set the code pins
  setplot const
  let code = $c
  let l0 = vsup*(code - 2*floor(code/2))
  let l1 = vsup*(floor(code/2) - 2*floor(code/4))
  let l2 = vsup*(floor(code/4) - 2*floor(code/8))
  let l3 = vsup*(floor(code/8) - 2*floor(code/16))
  let l4 = vsup*floor(code/16)
  alter vd0 dc = $&l0
  alter vd1 dc = $&l1
  alter vd2 dc = $&l2
  alter vd3 dc = $&l3
  alter vd4 dc = $&l4

  * read vtune and the base cascode margin
  op
  let const.vtv[$c] = v(vtune)
  let const.mgv[$c] = 1000*(v(xdac.cbt) - v(vtune) - @m.xdac.xmbkt.msky130_fd_pr__pfet_01v8_lvt[vdsat])

  * read gm per half at 1 MHz
  ac lin 1 1e6 1e6
  let const.gmv[$c] = real(i(von) - i(vop))
  setplot const
  let gmus = 1e6*gmv[$c]
  let vt = vtv[$c]
  let mg = mgv[$c]
  echo "code $c gm_us $&gmus vtune_v $&vt margin_mv $&mg"
end

* summarise against 355 uS per half
setplot const
let gm0_ratio = gmv[0]/355e-6
let gm31_ratio = gmv[31]/355e-6
let vtune31 = vtv[31]
let dac_margin_mv = vecmin(mgv)
let steps = vector(31)*0
let j = 0
while j < 31
  let steps[j] = 100*(gmv[j+1] - gmv[j])/gmv[j]
  let j = j + 1
end
let max_step_pct = vecmax(abs(steps))
let min_step_pct = vecmin(steps)
print gm0_ratio gm31_ratio vtune31 dac_margin_mv max_step_pct min_step_pct
.endc
.end
