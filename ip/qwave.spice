* lumped quarter-wave pi section, MIM - coil - MIM

.subckt qwave a b vss z0=50 ca={1/(z0*1.5393804e10)} cb={1/(z0*1.5393804e10)} drawn=1
* MIM plates are square and sized at the kit's nominal 2 fF/um2 with its 0.15 um edge growth,
* so the capacitance moves with the cap corner. drawn scales both plates below the section's value.
.param side_a={sqrt(drawn*ca/2e-15)-0.15} side_b={sqrt(drawn*cb/2e-15)-0.15}

Xcap_a a vss sky130_fd_pr__cap_mim_m3_1 w={side_a} l={side_a}
Xline a b coil lval={z0/1.5393804e10} q=12
Xcap_b b vss sky130_fd_pr__cap_mim_m3_1 w={side_b} l={side_b}
.ends qwave
