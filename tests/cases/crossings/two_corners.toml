include = "signoff/uwb_rx.toml"

[[corner]]
name = "ff_1p08v_70c_rhigh"
process = "ff"
vdd = 1.08
temp = 70
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[corner]]
name = "ss_1p32v_0c_rlow"
process = "ss"
vdd = 1.32
temp = 0
res = "bcs"
cap = "bcs"
hbt = "bcs"
