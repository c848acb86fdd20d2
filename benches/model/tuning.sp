Model fit: one integrator over the DAC codes
.include @HEADER@
.include @NETLIST@

* unit plate of the corner
.csparam mim_ca = {sw_cap_mim_ca}
.csparam mim_dw = {sw_cap_mim_dw}
.csparam level = {vdd}

* supply, references and power-down
vsupply vdd 0 {vdd}
vvref vrefs 0 0.9
rvref vrefs vref 100
iiref vdd iref 20u
ciref iref 0 0.5p
vpd pd 0 0

* bias and tuning DAC, code pins at DC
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
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac
cwtune vtune 0 60f

* integrator with both ports on sources, 50 ohm at the inputs
vip inps 0 dc 0.9 ac 0.5
vin inns 0 dc 0.9 ac 0.5 180
rip inps inp 50
rin inns inn 50
vop outp 0 dc 0.9 ac 0
von outn 0 dc 0.9 ac 0 180
xint vdd 0 inp inn outp outn vref vtune vcn vcp vbn integrator

* the rest of the tuning line's load: three filter integrators and the replica
* One integrator stands for the half-scale replica.
vlo lo 0 0.9
xload1 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xload2 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xload3 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xloadr vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator

.control
set noaskquit
save v(vtune) v(inp) v(inn) i(vip) i(vin) i(vop) i(von)
echo "mim $&mim_ca $&mim_dw" > tuning.txt

* results live in the constant plot, so they outlast each analysis
let vt = 0
let a1 = 0
let a2 = 0
let a3 = 0
let a4 = 0
let a5 = 0
let a6 = 0
let a7 = 0
let a8 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0

let code = 0
while code < 32
  * set the code pins
  let l4 = level*(floor(code/16) - 2*floor(code/32))
  let l3 = level*(floor(code/8) - 2*floor(code/16))
  let l2 = level*(floor(code/4) - 2*floor(code/8))
  let l1 = level*(floor(code/2) - 2*floor(code/4))
  let l0 = level*(code - 2*floor(code/2))
  alter vd4 dc = $&l4
  alter vd3 dc = $&l3
  alter vd2 dc = $&l2
  alter vd1 dc = $&l1
  alter vd0 dc = $&l0

  * read vtune
  op
  let vt = v(vtune)

  * drive the inputs, outputs held
  alter @vip[acmag] = 0.5
  alter @vin[acmag] = 0.5
  alter @vop[acmag] = 0
  alter @von[acmag] = 0
  ac lin 3 1e6 40e6
  let y21 = i(von) - i(vop)
  let y11 = (i(vin) - i(vip))/(v(inp) - v(inn))
  let a1 = real(y21[0])
  let a2 = imag(y21[0])
  let a3 = real(y21[2])
  let a4 = imag(y21[2])
  let a5 = real(y11[0])
  let a6 = imag(y11[0])
  let a7 = real(y11[2])
  let a8 = imag(y11[2])

  * drive the outputs, inputs held
  alter @vip[acmag] = 0
  alter @vin[acmag] = 0
  alter @vop[acmag] = 0.5
  alter @von[acmag] = 0.5
  ac lin 3 1e6 40e6
  let y22 = i(von) - i(vop)
  let b1 = real(y22[0])
  let b2 = imag(y22[0])
  let b3 = real(y22[2])
  let b4 = imag(y22[2])
  echo "row $&code $&vt $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 $&b1 $&b2 $&b3 $&b4" >> tuning.txt
  let code = code + 1
end
echo "end" >> tuning.txt
.endc
.end
