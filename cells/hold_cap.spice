.subckt hold_cap hold vss

* 22.2 um square at 2 fF/um2 gives 1.0 pF nominal, 0.88 pF at the low corner
XC0 hold vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends hold_cap
