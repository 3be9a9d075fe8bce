COPAL core_func -- the func bench on the drawn core: a 2 MHz and a 200 MHz tone through the whole filter, mid code
* For signoff/core.toml, which lists copal_core alone with its layout: the deck
* brings the parent (cells/copal.spice) and the bias block, which stays a
* schematic (cells/copal_bias.spice), itself. The body is benches/func_body.spice.
.include ../cells/copal.spice
.include ../cells/copal_bias.spice
.include func_body.spice
.end
