include = "signoff/demo.limits.toml"

[[bench]]
name = "trimdac"
deck = "benches/dac_alone.sp"

[[bench]]
name = "model"
command = "tclsh benches/model.tcl"
cell = ["anp_mixer", "anp_vco"]

[[bench]]
name = "logic_bench"
command = "tclsh benches/logic_bench.tcl"
no_corners = "an RTL simulation"
