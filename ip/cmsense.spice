* Common-mode sensing integrators for the servo
* The filter's own cell in the damping connection, both outputs on one node, so their output common
* mode misses its CMFB reference as the filter's nodes do, at every corner.
.subckt cmsense vdd vss vrefc vtune vcn vcp vbn cm
* Three cells share the node, because the servo hands their random common-mode offset to every
* integrator of the filter and none of the replica. One cell alone moved the calibrated cutoff of a
* mismatch sample by 1.7%.
xint1 vdd vss cm cm cm cm vrefc vtune vcn vcp vbn integrator
xint2 vdd vss cm cm cm cm vrefc vtune vcn vcp vbn integrator
xint3 vdd vss cm cm cm cm vrefc vtune vcn vcp vbn integrator
* one unit plate a side for each cell, as the filter's first node has for each of its three integrators
xccm1 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm2 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm3 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm4 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm5 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xccm6 cm vss sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends cmsense
