kind = "models"

[[corner]]
name = "typical"

[[corner]]
name = "slow"

[[corner]]
name = "fast"

[[spec]]
name = "gain"
figure = "amp.gain_db"
min = 20
unit = "dB"

[[spec]]
name = "loss"
figure = "amp.loss_db"
max = 3
unit = "dB"

[[spec]]
name = "loss_stretch"
figure = "amp.loss_db"
max = 2
unit = "dB"
stretch = true
