* Soutra analog top
.subckt soutra vdd vss inp inn outp outn vref iref pd code4 code3 code2 code1 code0 pre step chop win cal_en cmp

* logic to switches, through kit buffers
xbuf4 code4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf3 code3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf2 code2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf1 code1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf0 code0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xbufpre pre vss vss vdd vdd pre_b sky130_fd_sc_hd__buf_2
xbufstep step vss vss vdd vdd step_b sky130_fd_sc_hd__buf_2
xbufchop chop vss vss vdd vdd chop_b sky130_fd_sc_hd__buf_2
xbufwin win vss vss vdd vdd win_b sky130_fd_sc_hd__buf_2
xbufcal cal_en vss vss vdd vdd cal_en_b sky130_fd_sc_hd__buf_2

* bias and tuning
xbias vdd vss iref pd vbn vbp vcn vcp bias
xdac vdd vss vbp vcp vref d4 d3 d2 d1 d0 pd vtune dac

* signal path
* The second integrator's CMFB reference is vrefc, which the servo moves until the output node
* sits at vref, the replica's common mode.
xfilter vdd vss inp inn outp outn vref vrefc vtune vcn vcp vbn filter
xservo vdd vss vref outp outn vbn pd vrefc cmservo

* calibration path
* The replica runs on the filter's own tuning line, so no second generator's mismatch
* comes between them. Its capacitor is half a code larger, which centres the search.
xladder vdd vss vref vbn cal_en_b vsp vsn vpp vpn ladder
xreplica vdd vss vtune vcn vbn vref vsp vsn vpp vpn pre_b step_b chop_b win_b cal_en_b rampp rampn cmpp cmpn replica
xcomparator vdd vss cmpp cmpn vbn cal_en_b pre_b cmp comparator

* wire loads (estimated, remove when drawn)
cwtune vtune vss 60f
cwbn vbn vss 30f
cwcn vcn vss 30f
cwcp vcp vss 30f
cwrefc vrefc vss 20f
.ends soutra
