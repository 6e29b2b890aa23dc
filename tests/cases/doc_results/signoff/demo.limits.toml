kind = "models"

[[spec]]
name = "dac_step"
figure = "trimdac.lsb_ua"
min = 36
max = 60
unit = "uA"
about = "Trim DAC step"

[[spec]]
name = "model_agreement"
figure = "model.null_error_db"
max = 3
unit = "dB"
about = "Model against transistors"

[[spec]]
name = "model_lo_line"
figure = "model.lo_line_db"
unit = "dB"
stretch = true
about = "Model tone at f_LO"

[[spec]]
name = "residual_samples"
figure = "model.residual_db"
max = -30
unit = "dB"
about = "Residual in mismatch samples"

[[spec]]
name = "logic_failures"
figure = "logic_bench.failures"
max = 0
unit = "cases"
about = "Failed logic checks"

[[spec]]
name = "offset_sigma"
figure = "model.offset_mv"
max = 1.0
unit = "mV"
samples = 30
statistic = "sigma"
about = "Comparator offset sigma"
