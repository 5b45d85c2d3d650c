[spice]
options = "gmin=1e-15 gmin=1e-12"
