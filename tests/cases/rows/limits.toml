kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "gain"
about = "Voltage gain after trim"
figure = "trim.gain_min_db"
min = 12
unit = "dB"
at = {iref_scale = [0.85, 1.0, 1.15]}

[[spec]]
name = "noise_figure"
figure = "noise.nf_max_db"
max = 4.5
unit = "dB"

[[spec]]
name = "s11"
about = "S11 over the band"
figure = "sparam.s11_max_db"
max = -8
unit = "dB"

[[spec]]
name = "s11_stretch"
about = "S11 over the band, stretch"
figure = "sparam.s11_max_db"
max = -10
unit = "dB"
stretch = true

[[spec]]
name = "flatness_before_trim"
about = "Gain difference at mid codes, reported"
figure = "trim.flatness_untrimmed_db"
unit = "dB"
stretch = true

[[spec]]
name = "inductor_models"
about = "Inductor model error"
figure = "inductors.error_max_pct"
max = 2
unit = "%"
corners = ["tt"]
reason = "ideal elements"

[[spec]]
name = "model_agreement"
about = "Model against transistors"
figure = "model.gain_error_db"
max = 0.5
unit = "dB"

[[spec]]
name = "logic_bench"
about = "Failures of the register bench"
figure = "logic.failures"
max = 0

[[spec]]
name = "flow_setup_slack"
about = "Setup slack of the routed register"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
