* =============================================================================
* copal_caps.spice
* Integrating capacitors C1 and C2
* =============================================================================
* Six equal MIM units of 15.65 x 15.65 um (~0.50 pF each) set C1/C2 by unit
* count. Each unit is a separate instance, not m, so it draws its own mismatch.
* The top plates (metal4) go on z1 and z2; the bottom plates (metal3), with the
* larger parasitic, go on b1 and b2, which are vss for the lowpass.

.subckt copal_caps z1 z2 b1 b2

* C1, four units, 2 pF
XC1A z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1B z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1C z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1D z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65

* C2, two units, 1 pF
XC2A z2 b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2B z2 b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends copal_caps
