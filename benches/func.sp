COPAL func: a 2 MHz and a 200 MHz tone through the filter
* =============================================================================
* func.sp
* Passband gain and stopband rejection, mid code
* =============================================================================
.include ../cells/copal.spice
.include func_body.spice
.end
