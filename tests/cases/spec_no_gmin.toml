[spice]
options = "reltol=1e-4"

[[corner]]
name = "tt_025C_0v50"
process = "tt"
vdd = 0.5
