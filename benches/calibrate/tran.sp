Soutra whole circuit, calibration transient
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

* two tones of 100 mVppd each, 50 ohm per side
vinp5 sinp5 0 sin(0.9 25m 5meg)
vinp40 sinp sinp5 sin(0 25m 40meg)
rinp sinp pinp 50
vinn5 sinn5 0 sin(0.9 -25m 5meg)
vinn40 sinn sinn5 sin(0 -25m 40meg)
rinn sinn pinn 50

* ADC sampler load
coutp outp 0 0.3p
coutn outn 0 0.3p

* clock, reset and power-down, released together between clock edges
vclk clks 0 pulse(0 {vdd} 0 0.2n 0.2n 9.8n 20n)
xclkbuf clks 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vpd pd 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
vrst rst_n 0 pwl(0 0 @RELEASE@ 0 @RELEASE_END@ {vdd})

* calibration logic, compiled by Verilator
aindig [pd rst_n cmp clk] [dpd drst dcmp dclk] tologic
.model tologic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
alogic [dpd drst dcmp dclk] [dwin dcal dchop dstep dpre ddone dc4 dc3 dc2 dc1 dc0] logic
.model logic d_cosim simulation="./logic.so" delay=100p
aoutdig [dwin dcal dchop dstep dpre ddone dc4 dc3 dc2 dc1 dc0] [win cal_en chop step pre done code4 code3 code2 code1 code0] fromlogic
.model fromlogic dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.control
save v(pinp) v(pinn) v(outp) v(outn) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply) v(vdd)
tran 0.05n @STOP@ 0 @MAXSTEP@
wrdata tran.txt v(pinp) v(pinn) v(outp) v(outn) v(clk) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) i(vsupply) v(vdd)
print @m.xdut.xcomparator.xm1.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
