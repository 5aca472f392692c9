include = "limits.toml"

[[spec]]
name = "unbuilt"
figure = "model.error_pct"
max = 15
unit = "%"

[[spec]]
name = "bias"
figure = "bias.current_ua"
max = 10
unit = "uA"

[[spec]]
name = "agreement"
figure = "model.wakeup_error_pct"
max = 15
unit = "%"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "amp"
deck = "amp.sp"

[[bench]]
name = "bias"
deck = "bias.sp"

[[cell]]
name = "drawn_cell"
layout = "drawn_cell.gds"
