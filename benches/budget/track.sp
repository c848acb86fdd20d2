Budget, replica against filter at code 16
.include @HEADER@
.include @NETLIST@
@CIRCUIT@

.control
* results live in the constant plot, so they outlast each analysis
let fc_err_pct = vector(1)*0
let ramp_err_pct = vector(1)*0
let track_pct = vector(1)*0

save v(foutp) v(foutn) v(finp) v(finn) v(outp) v(outn) v(vpp) v(vpn)

* filter cutoff at code 16
ac dec 200 1meg 200meg
let gain = db((v(foutp) - v(foutn))/(v(finp) - v(finn)))
let gain_dc = gain[0]
meas ac fc when gain=gain_dc-3.0103 fall=1
let fc_err_pct[0] = (fc/40e6 - 1)*100

* replica ramp over the window, read as in the ramp bench
tran 10p 345n 0 20p
let tap = v(vpp) - v(vpn)
let ramp = v(outn) - v(outp)
meas tran thr find tap at=299.8n
meas tran start find ramp at=299.8n
meas tran stop find ramp at=340.1n
let ramp_err_pct[0] = (start - stop - thr)/thr*100

* The search moves the code until the replica meets the threshold, so the calibrated cutoff
* errs by the filter's error less the replica's.
let track_pct[0] = fc_err_pct - ramp_err_pct
print fc_err_pct ramp_err_pct track_pct

* one replica input device's draw, to show which groups kept theirs
print @m.xrep.xmia.msky130_fd_pr__nfet_01v8[delvto]
.endc
.end
