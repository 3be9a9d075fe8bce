Both OTA tails fall under 50 mV at the trough of the swing at ss_cold and
x_ss_cold_caplo, and at code 15 only. There the 0.75 V trough, less the lvt pair's Vgs
at -40 C, sets the tails' Vds, and each W 4 L 2 tail unit carries its largest current,
which makes its Vdsat the largest. A larger unit would lower Vdsat, but its added drain
and overlap capacitance on the common source turns the signal swing into tail current
and HD2 at low codes (doc/failures.md). A part at ss_cold trims to code 6, and at codes
0 and 8 no margin there falls under 50 mV.
