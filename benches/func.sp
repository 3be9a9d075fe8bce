COPAL func -- a 2 MHz and a 200 MHz tone, 50 mV each, through 50 ohm into the filter, out into 1 pF, mid code
* pass_db: gain of the 2 MHz tone from in1 to out. rej_db: how far the 200 MHz
* tone lies below the 2 MHz tone at out (equal tones at the source).
* Window: 1 us .. 2 us, two periods of 2 MHz and 200 of 200 MHz, on a 50 ps grid.
.include ../cells/copal.spice
.include func_body.spice
.end
