COPAL macro_func: the func bench on the drawn macro
* =============================================================================
* macro_func.sp
* Passband gain and rejection, drawn macro configuration
* =============================================================================
* signoff/macro.toml supplies the whole macro from its extraction, so the deck
* includes no cell.
.include func_body.spice
.end
