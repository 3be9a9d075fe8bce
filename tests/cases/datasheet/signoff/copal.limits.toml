# A test input for tools/datasheet_rows.py (tests/datasheet_rows.test): a locked part
# with rows of each kind of limit.
kind = "models"
kit = "sky130"

[[spec]]
name = "two_sided"
figure = "b.f"
min = 19.0
max = 21.0
unit = "MHz"
about = "both limits; the worst is the upper end"

[[spec]]
name = "two_sided_low"
figure = "b.g"
min = 19.0
max = 21.0
unit = "MHz"
about = "both limits; the worst is the lower end"

[[spec]]
name = "at_most"
figure = "b.h"
max = -40.0
unit = "dBc"
about = "an upper limit | with a bar"

[[spec]]
name = "stretchy"
figure = "b.k"
min = 35.0
unit = "MHz"
stretch = true
corners = ["c2"]
about = "a stretch row, missed"
