Tuning sweep of one integrator over the DAC codes

* capacitor corner of the filter nodes
* The target gm follows sqrt(C1*C2). Each side of C1 has 13 unit plates of 4.5 um (the filter's one
* and four in each of the three integrators whose output is on it), and C2 has 35 (31 and four).
* The rest of each node does not follow the MIM corner: the integrators' junctions and gates, the
* wire loads and, on C2, the 0.3 pF sampler. It is 477 fF on C1 and 487 fF on C2, the model's
* figures at tt and code 18.
.param mimdw = {sw_cap_mim_dw*1e6}
.param plate = {sw_cap_mim_ca*(4.5+mimdw)*(4.5+mimdw)}
.param platenom = {2e-15*4.65*4.65}
.param mimc1 = {13*plate + 477e-15}
.param mimc2 = {35*plate + 487e-15}
.param mimc1nom = {13*platenom + 477e-15}
.param mimc2nom = {35*platenom + 487e-15}
vmim mimratio 0 {sqrt(mimc1*mimc2/(mimc1nom*mimc2nom))}
rmim mimratio 0 1meg

* supply, references and power-down
vdd vdd 0 {vdd}
vref vrefs 0 0.9
rref vrefs vref 100
iiref vdd iref 20u
ciref iref 0 0.5p
vpd pd 0 0

* bias and tuning DAC, code pins at DC for the sweep
* The pulses step the code 15 to 16 at 20 ns and back at 100 ns for the settling transient.
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4s 0 dc 0 pulse(0 {vdd} 20n 100p 100p 80n 1)
vd3 d3s 0 dc 0 pulse({vdd} 0 20n 100p 100p 80n 1)
vd2 d2s 0 dc 0 pulse({vdd} 0 20n 100p 100p 80n 1)
vd1 d1s 0 dc 0 pulse({vdd} 0 20n 100p 100p 80n 1)
vd0 d0s 0 dc 0 pulse({vdd} 0 20n 100p 100p 80n 1)
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac
cwtune vtune 0 60f

* one integrator, outputs held at vref to read the short-circuit transconductance
vip inps 0 dc 0.9 ac 0.5
vin inns 0 dc 0.9 ac -0.5
rip inps inp 50
rin inns inn 50
vop outp 0 0.9
von outn 0 0.9
xint vdd 0 inp inn outp outn vref vtune vcn vcp vbn integrator

* the other three filter integrators and the replica as loads on the tuning line
* One integrator stands for the replica, whose full-scale half loads vtune as an integrator does.
vlo lo 0 0.9
xload1 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xload2 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xload3 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xloadr vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator

.options savecurrents=0
.control
set noaskquit
op
setplot const
let vsup = op1.v(vdd)
let target = 355e-6*op1.v(mimratio)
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

  * read vtune and the base cell margin, source or cascode
  op
  let const.vtv[$c] = v(vtune)
  let mk = v(xdac.cbt) - v(vtune) - @m.xdac.xmbkt.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let mu = v(vdd) - v(xdac.cbt) - @m.xdac.xmbt.msky130_fd_pr__pfet_01v8[vdsat]
  let const.mgv[$c] = 1000*mk
  if mu < mk
    let const.mgv[$c] = 1000*mu
  end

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

* find the fractional code of the corner's target, extrapolated past either end
let mim_ratio = target/355e-6
let target_us = 1e6*target
let target_code = (target - gmv[0])/(gmv[1] - gmv[0])
if target > gmv[30]
  let target_code = 30 + (target - gmv[30])/(gmv[31] - gmv[30])
end
let j = 0
while j < 31
  if target >= gmv[j]
    if target < gmv[j+1]
      let target_code = j + (target - gmv[j])/(gmv[j+1] - gmv[j])
    end
  end
  let j = j + 1
end

* take the largest step within two codes of the landing code
let landing = floor(target_code + 0.5)
if landing < 0
  let landing = 0
end
if landing > 31
  let landing = 31
end
let landing_step_pct = 0
let j = landing - 2
while j <= landing + 1
  if j >= 0
    if j <= 30
      if abs(steps[j]) > landing_step_pct
        let landing_step_pct = abs(steps[j])
      end
    end
  end
  let j = j + 1
end
print mim_ratio target_us target_code landing_step_pct

* step the code 15 to 16 and back, read vtune 40 ns after each edge
tran 0.05n 140n 0 0.05n
linearize v(vtune)
let errs = vector(2)*0
let errs[0] = abs(v(vtune)[1200] - const.vtv[16])/const.vtv[16]
let errs[1] = abs(v(vtune)[2800] - const.vtv[15])/const.vtv[15]
let settle_pct = 100*vecmax(errs)
print settle_pct
.endc
.end
