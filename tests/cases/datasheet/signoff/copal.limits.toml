# =============================================================================
# copal.limits.toml
# Test case: locked part, one row of each limit kind
# =============================================================================

kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.7
temp = 85

# both limits, the worst at the upper end
[[spec]]
name = "f0_trimmed"
figure = "trim.f0_pole_mhz"
min = 19.0
max = 21.0
unit = "MHz"
about = "both limits, the worst is the upper end"

# both limits, the worst at the lower end
[[spec]]
name = "function"
figure = "func.pass_db"
min = 19.0
max = 21.0
unit = "MHz"
about = "both limits, the worst is the lower end"

[[spec]]
name = "thd"
figure = "thd.thd_db"
max = -40.0
unit = "dBc"
about = "an upper limit | with a bar"

[[spec]]
name = "f0_top_slow"
figure = "trim.f0_top_pole_mhz"
min = 35.0
unit = "MHz"
stretch = true
corners = ["slow"]
reason = "a stretch row asked of one corner"
about = "a stretch row, missed"
