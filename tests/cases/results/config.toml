include = "limits.toml"

[[spec]]
name = "unbuilt"
figure = "model.error_pct"
max = 15
unit = "%"
