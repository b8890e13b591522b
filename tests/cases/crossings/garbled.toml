include = "signoff/uwb_rx.toml"

[[corner]
name = "ff_1p08v_70c_rhigh"
