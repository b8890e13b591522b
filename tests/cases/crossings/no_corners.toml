include = "signoff/uwb_rx.toml"
