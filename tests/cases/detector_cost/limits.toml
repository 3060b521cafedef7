kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot_low"
process = "ss"
vdd = 1.08
temp = 125

[[corner]]
name = "ff_cold_high"
process = "ff"
vdd = 1.32
temp = -40

[[spec]]
name = "level"
figure = "transient.level"
min = 1

[[spec]]
name = "spread_a"
figure = "transient.dev_a"
samples = 5
corners = ["tt", "ss_hot_low"]
statistic = "3sigma"

[[spec]]
name = "spread_b"
figure = "transient.dev_b"
samples = 5
corners = ["tt", "ss_hot_low"]
statistic = "3sigma"

[[spec]]
name = "s11"
figure = "match.s11_db"
max = -10
at = {vdd = [1.0, 1.2], temp = [27, 125]}

[[spec]]
name = "area"
figure = "quad_piece.area_um2"
max = 100

[[spec]]
name = "imbalance"
figure = "receiver.imbalance_db"
stretch = true
