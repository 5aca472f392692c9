[[spec]]
name = "settle"
figure = "wake.settle_ns"
max = 500
unit = "ns"

[[spec]]
name = "margin"
figure = "loop.pm_deg"
min = 50
unit = "deg"
