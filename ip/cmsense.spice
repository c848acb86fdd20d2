* Common-mode sensing integrator for the servo
* The filter's own cell in the damping connection, both outputs on one node, so its output common
* mode misses its CMFB reference as the filter's nodes do, at every corner.
.subckt cmsense vdd vss vrefc vtune vcn vcp vbn cm
xint vdd vss cm cm cm cm vrefc vtune vcn vcp vbn integrator
* one unit plate a side, as the filter's first node has for each of its three integrators
xccm1 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm2 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends cmsense
