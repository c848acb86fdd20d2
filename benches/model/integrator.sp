Model fit: one integrator at a code, large-signal current and noise
.include @HEADER@
.include @NETLIST@
.options sparse

* supply, references and power-down
vsupply vdd 0 {vdd}
vvref vrefs 0 0.9
rvref vrefs vref 100
iiref vdd iref 20u
ciref iref 0 0.5p
vpd pd 0 0

* bias and tuning DAC at the code
xbias vdd 0 iref pd vbn vbp vcn vcp bias
vd4 d4s 0 @C4@
vd3 d3s 0 @C3@
vd2 d2s 0 @C2@
vd1 d1s 0 @C1@
vd0 d0s 0 @C0@
rd4 d4s d4 1k
rd3 d3s d3 1k
rd2 d2s d2 1k
rd1 d1s d1 1k
rd0 d0s d0 1k
xdac vdd 0 vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac
cwtune vtune 0 60f

* integrator with outputs held, differential input from one swept source
vdiff diff 0 dc 0 ac 1
einp inpe 0 vol='0.9 + v(diff)/2'
einn inne 0 vol='0.9 - v(diff)/2'
rip inpe inp 50
rin inne inn 50
vop outp 0 dc 0.9 ac 0
von outn 0 dc 0.9 ac 0 180
xint vdd 0 inp inn outp outn vref vtune vcn vcp vbn integrator

* integrator for the noise, outputs returned to vref through 10 kohm
* The source and load resistors are noiseless, so the output noise is the integrator's own.
vnp nps 0 dc 0.9 ac 1
vnn nns 0 0.9
rnp nps ninp 50 noisy=0
rnn nns ninn 50 noisy=0
vlo lo 0 0.9
rlp noutp lo 10k noisy=0
rln noutn lo 10k noisy=0
xnoise vdd 0 ninp ninn noutp noutn vref vtune vcn vcp vbn integrator

* the rest of the tuning line's load, as in the tuning fit
xload1 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xload2 vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator
xloadr vdd 0 lo lo lo lo vref vtune vcn vcp vbn integrator

.control
set noaskquit

* input-referred noise of the second integrator
* It runs before the save list, which would leave the noise analysis nothing to save.
noise v(noutp,noutn) vnp dec 20 100k 100meg
setplot noise1
wrdata noise.txt inoise_spectrum

* transconductance over the noise band
save i(vop) i(von)
ac dec 20 100k 100meg
let y21 = i(von) - i(vop)
wrdata transfer.txt y21

* output current against the differential input
* The sweep runs last, because the noise analysis failed to converge from its end point.
dc vdiff -0.2 0.2 0.005
let current = i(von) - i(vop)
wrdata current.txt current
.endc
.end
