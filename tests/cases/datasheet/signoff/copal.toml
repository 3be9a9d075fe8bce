# A test input for tools/datasheet_rows.py: the project's part, with its own row.
include = "signoff/copal.limits.toml"

[[spec]]
name = "model_like"
figure = "model.e"
max = 3.0
unit = "%"
about = "a model row"
