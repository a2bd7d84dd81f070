# configuration with one row that no candidate meets, for the size command tests
include = "tests/cases/size/impossible_bandwidth.limits.toml"

[[spec]]
name    = "cm_loop_margin"
figure  = "settle.cm_pm_deg"
min     = 45
unit    = "deg"
about   = "Phase margin of each stage's common-mode loop, codes 0 and 15"
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name    = "startup_settling"
figure  = "settle.startup_settle_us"
max     = 2
unit    = "us"
about   = "Output common mode within 1% of its final value, from the start of a 1 us supply ramp"
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name    = "kick_settling"
figure  = "settle.kick_settle_ns"
max     = 100
unit    = "ns"
about   = "Output common mode within 1% again after a 0.27 V common-mode kick at the inputs"
corners = ["tt", "ss_hot", "ff_cold"]

[[spec]]
name    = "vctrl_headroom"
figure  = "frontend.vctrl_margin_v"
min     = 0
unit    = "V"
about   = "vctrl less the saturation voltage of the DAC sink at code 0"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20
