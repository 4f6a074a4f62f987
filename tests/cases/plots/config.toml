# test configuration: two benches, three rows, one of them from the included limits
include = "limits.toml"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[corner]]
name = "ff_hot"

[[bench]]
name = "pce"
deck = "bench/pce.spice"

[[bench]]
name = "model"
command = "python3 -m ilmrect.model"

[[spec]]
name = "clamp"
figure = "pce.vrec_max_v"
max = 1.95
unit = "V"
about = "Peak VREC"
at = {cstore = ["10p", "100p"]}

[[spec]]
name = "wakeup_model"
figure = "model.t_pgood_us"
max = 8
unit = "us"
about = "Model wake-up"

[[bench]]
name = "weakfeed"
deck = "bench/weakfeed.spice"
post = "python3 -m ilmrect.measure weakfeed weakfeed.dat --stop 30e-6"
