Soutra at the held code: response and common mode
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/filter.spice
.include @ROOT@/ip/soutra.spice

* analog top first, so every deck of a sample draws the same mismatch
xdut vdd 0 pinp pinn outp outn pref iref pd code4 code3 code2 code1 code0 pre step chop win cal_en cmp soutra

* supply and references
vsupply vdd 0 {vdd}
vvref vrefs 0 0.9
rvref vrefs pref 100
iiref vdd iref 20u
ciref iref 0 0.5p

* code pins at DC, calibration path off
vc4 code4 0 @C4@
vc3 code3 0 @C3@
vc2 code2 0 @C2@
vc1 code1 0 @C1@
vc0 code0 0 @C0@
vpd pd 0 0
vpre pre 0 0
vstep step 0 0
vchop chop 0 0
vwin win 0 0
vcal cal_en 0 0

* input, 50 ohm per side
vinp sinp 0 dc 0.9 ac 1
rinp sinp pinp 50
vinn sinn 0 dc 0.9 ac 1 180
rinn sinn pinn 50

* ADC sampler load
coutp outp 0 0.3p
coutn outn 0 0.3p

.control
save v(pinp) v(pinn) v(outp) v(outn)
ac dec 50 100k 1g
let gain = mag((v(outp) - v(outn)) / (v(pinp) - v(pinn)))
wrdata ac_diff.txt gain
alter @vinn[acphase] = 0
ac dec 50 100k 1g
let gain = mag((v(outp) + v(outn)) / (v(pinp) + v(pinn)))
wrdata ac_cm.txt gain
alter @vinn[acphase] = 180
alter vc4 dc = @VDD@
alter vc3 dc = 0
alter vc2 dc = 0
alter vc1 dc = 0
alter vc0 dc = 0
ac dec 50 100k 1g
let gain = mag((v(outp) - v(outn)) / (v(pinp) - v(pinn)))
wrdata ac_mid.txt gain
print @m.xdut.xcomparator.xm1.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
