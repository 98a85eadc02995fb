kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "ring_f_high"
figure = "ring.f_high_ghz"
min = 5.0
unit = "GHz"
about = "Ring, highest frequency"

[[spec]]
name = "ring_f_low"
figure = "ring.f_low_ghz"
max = 2.5
unit = "GHz"
about = "Ring, lowest frequency"

[[spec]]
name = "loop_correction"
figure = "loop.correction_ratio"
min = 0.5
max = 2.0
about = "Loop, first correction against the model's"

[[spec]]
name = "ring_f_high_wire2x"
figure = "ring.f_high_ghz"
min = 5.0
unit = "GHz"
about = "Ring, highest frequency, wire loads doubled"
at = { wscale = 2.0 }

[[spec]]
name = "ref_spur_stretch"
figure = "spur.ref_spur_dbc"
max = -42
unit = "dBc"
about = "Reference spur, stretch"
stretch = true

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 16
unit = "mW"
about = "Loop power"
corners = ["tt"]
reason = "typical corner alone"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "Flow, setup slack"
corners = ["tt"]
reason = "the flow times its own corners"
