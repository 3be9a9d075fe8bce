* copal_caps -- COPAL integrating capacitors C1 (2 pF) and C2 (1 pF), and CT
* (1 pF), the HF ground of OTA1's common source
* Ports:
*   z1  top plate of C1 (OTA1 output node)      b1  bottom plate of C1
*   z2  top plate of C2 (OTA2 output node)      b2  bottom plate of C2
*   t1  top plate of CT (OTA1's common source)  vss bottom plate of CT
* Built of 8 equal sky130_fd_pr__cap_mim_m3_1 units, w = l = 15.65 um
* (~0.50 pF each): C1 = 4 units, C2 = 2 units, so C1/C2 is set by unit count;
* CT = 2 units.
* Separate instances (no m) so each unit draws its own mismatch; dummy units
* come with the layout (common centroid), not here.
* Key figures (schematic, tt, 1 MHz, from a characterisation deck run on this
* cell alone while it was designed, not kept in benches/):
*   C1 = 1.997 pF, C2 = 0.9986 pF, C1/C2 = 2.000
* Why CT: without it OTA1's floating common source carries the in1 signal
* through the pair's two Cgs to z2, a feedthrough of about (Cgs/2)/C2 that
* flattened the response at -27 dB from 120 to 250 MHz (docs/failures.md).
* CT grounds the common source above f0; with the mirror load the pair's Gm
* is unchanged. 1 pF takes |H(200 MHz)| from -27 to -39 dB (ac bench at tt,
* schematic); OTA2's feedthrough is not on the signal path, so it has none.
* Top plates (c0) on z1/z2 per the interface; bottom plates (c1, met3, nearer
* the substrate, so with the larger parasitic in layout) on b1/b2.

.subckt copal_caps z1 z2 b1 b2 t1 vss
* C1: 4 units of 15.65 x 15.65 um (2.0 fF/um2 + 0.19 fF/um perimeter -> 0.50 pF each)
XC1A z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1B z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1C z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC1D z1 b1 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* C2: 2 units of the same size
XC2A z2 b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XC2B z2 b2 sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
* CT: 2 units; top plate on the common source, bottom plate (met3) on vss
XCTA t1 vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
XCTB t1 vss sky130_fd_pr__cap_mim_m3_1 w=15.65 l=15.65
.ends copal_caps
