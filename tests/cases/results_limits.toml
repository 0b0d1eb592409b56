[[spec]]
name = "delay_10mv"
figure = "delay_10mv.delay_ns"
max = 8
stretch = true
unit = "ns"

[[spec]]
name = "dc_gain"
figure = "gain.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -6
max = 6
unit = "mV"

[[spec]]
name = "model_delay"
figure = "model.delay_error_pct"
min = -15
max = 15
unit = "%"

[[spec]]
name = "flow_setup"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
