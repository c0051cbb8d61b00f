include = "signoff/lynwavebuffer.toml"
name = "crossed"

[[corner]]
name = "hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddhv = 3.0}

[[corner]]
name = "cold_high"
process = "ss"
vdd = 1.32
temp = -20
params = {vddhv = 3.6}

[[spec]]
name = "crossed_pointer"
figure = "pointer.strobes_ok"
min = 16
