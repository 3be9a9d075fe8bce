# =============================================================================
# core.toml
# Test case: second configuration
# =============================================================================

[[spec]]
name = "core_function"
figure = "c.g"
min = -1.0
unit = "dB"
about = "a lower limit"
