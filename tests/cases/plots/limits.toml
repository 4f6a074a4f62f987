# test limits: the specification's row
[[spec]]
name = "pce"
figure = "pce.pce_pct"
min = 30
unit = "%"
about = "PCE at -6 dBm"
