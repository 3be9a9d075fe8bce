Two devices stay under 50 mV (hand-written, records/headroom_notes.md): both OTAs' tails
at the trough of the swing at ss_cold and x_ss_cold_caplo (the same corner with the
capacitors low), at code 15 only, 48.0 mV (OTA1) and 46.3 mV (OTA2). The 0.75 V trough
there, less the lvt pair's Vgs at -40 C, sets the tails' Vds, and at code 15 each W 4 L 2
unit carries its most current (about 2.4 uA by design), so its Vdsat is at its largest.
The tail line was raised by a 10 : 9 turnaround in the bias block to centre f0 on the
extracted core, whose wiring lowers f0 about 7 % below the schematic's; that lifted every
unit's current by the same share. A larger unit would lower Vdsat but puts more drain and
overlap capacitance on the common source, which turns its signal swing into tail current
and HD2 at low codes (doc/failures.md). ss_cold trims to code 6; at codes 0 and 8 every
device there keeps 58 mV or more.
