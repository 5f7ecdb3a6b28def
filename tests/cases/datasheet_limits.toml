kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2

[[spec]]
name = "bandwidth"
about = "Differential -3 dB bandwidth"
figure = "ac.bw_ghz"
min = 3.0
unit = "GHz"

[[spec]]
name = "noise"
about = "Input-referred noise current, 1 MHz to 3 GHz, from .noise"
figure = "noise.irn_ua"
max = 1.5
unit = "uA"

[[spec]]
name = "dac_step"
about = "Trim DAC step at the output, mean of 63"
figure = "dac.step_mv"
min = 1.9
max = 2.1
unit = "mV"
corners = ["tt"]
reason = "nominal values"

[[spec]]
name = "comparator_offset"
about = "Comparator input-referred offset, sigma"
figure = "comparator.offset_mv"
max = 1.3
unit = "mV"
samples = 20
statistic = "sigma"

[[spec]]
name = "offset_untrimmed"
about = "Differential output offset before trim, signed"
figure = "trim.offset_before_mv"
unit = "mV"
stretch = true
samples = 2

[[spec]]
name = "model_bandwidth"
about = "Model bandwidth against the transistors, magnitude of the error"
figure = "model.bw_error_pct"
max = 10
unit = "%"
