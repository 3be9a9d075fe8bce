# =============================================================================
# copal.toml
# Test case: project part with its own rows
# =============================================================================

include = "signoff/copal.limits.toml"

[[spec]]
name = "model_f0"
figure = "model.f0_pole_err_pct"
max = 3.0
unit = "%"
about = "a model row"

[[spec]]
name = "q_mismatch"
figure = "ac.q_pole"
min = 0.601
max = 0.813
samples = 3
about = "a mismatch row"

[[spec]]
name = "thd_codes"
figure = "thd.thd_db"
max = -40.0
unit = "dBc"
at = {code = [0, 15]}
about = "a row at two codes"

[[spec]]
name = "f0_trimmed_mismatch"
figure = "trim.f0_pole_mhz"
min = 19.0
max = 21.0
unit = "MHz"
samples = 3
about = "the trim in every sample"

[[spec]]
name = "bp_peak"
figure = "modes.bp_peak_db"
min = -1.0
max = 1.0
unit = "dB"
about = "a band-pass row"

[[spec]]
name = "hp_pass"
figure = "modes.hp_pass_db"
min = -2.0
max = 1.0
unit = "dB"
about = "a high-pass row, missed at one corner"

[[spec]]
name = "bs_notch"
figure = "modes.bs_notch_db"
max = -25.0
unit = "dB"
about = "a band-stop row"
