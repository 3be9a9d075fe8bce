# =============================================================================
# macro.toml
# Test case: a drawn leaf or macro configuration
# =============================================================================

[[spec]]
name = "macro_function"
figure = "func.pass_db"
min = -1.0
max = 1.0
unit = "dB"
about = "a row on a drawn macro"
