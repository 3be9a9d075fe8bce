COPAL bias_func: the func bench on the drawn bias block
* =============================================================================
* bias_func.sp
* Passband gain and rejection, drawn bias configuration
* =============================================================================
* signoff/bias.toml lists copal_bias alone, so the deck brings the parent and
* the core from its schematic. Only the bias block is extracted here.
.include ../cells/copal.spice
.include ../cells/copal_core.spice
.include func_body.spice
.end
