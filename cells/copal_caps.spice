* copal_caps -- COPAL integrating capacitors C1 (2 pF) and C2 (1 pF)
* Ports:
*   z1  top plate of C1 (OTA1 output node)      b1  bottom plate of C1
*   z2  top plate of C2 (OTA2 output node)      b2  bottom plate of C2
* Built of 6 equal sky130_fd_pr__cap_mim_m3_1 units, w = l = 15.65 um
* (~0.50 pF each): C1 = 4 units, C2 = 2 units, so C1/C2 is set by unit count.
* Separate instances (no m) so each unit draws its own mismatch; the layout
* places them common-centroid inside a ring of dummy units.
* Top plates (c0, metal4) on z1/z2 per the interface; bottom plates (c1, metal3,
* nearer the substrate, so with the larger parasitic in layout) on b1/b2, which
* are vss (in2, in3) for the lowpass.
* The first cut had a third capacitor here, CT (1 pF) on OTA1's common source; it
* is gone: see copal_ota's pair and doc/failures.md.

.subckt copal_caps z1 z2 b1 b2
* C1: 4 units of 15.65 x 15.65 um (2.0 fF/um2 + 0.19 fF/um perimeter -> 0.50 pF each)
XC1A z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1B z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1C z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1D z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* C2: 2 units of the same size
XC2A z2 b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2B z2 b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends copal_caps
