# A test input for tools/datasheet_rows.py: the second configuration.
[[spec]]
name = "at_least"
figure = "c.g"
min = -1.0
unit = "dB"
about = "a lower limit"
