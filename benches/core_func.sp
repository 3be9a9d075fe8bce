COPAL core_func: the func bench on the drawn core
* =============================================================================
* core_func.sp
* Passband gain and rejection, drawn core configuration
* =============================================================================
* signoff/core.toml lists copal_core alone, so the deck brings the parent and
* the bias schematic itself.
.include ../cells/copal.spice
.include ../cells/copal_bias.spice
.include func_body.spice
.end
