# the locked limits with a bandwidth of 2000 MHz, which no candidate meets, for the size command tests
kind = "analog"
kit  = "sky130"

# ============================================================================
# Corners
# ============================================================================

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "ss_hot"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "low"
cap     = "low"

# ============================================================================
# Crossing corners
# ============================================================================

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.62
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "low"

[[corner]]
name    = "ss_rc_low"
process = "ss"
vdd     = 1.62
temp    = 85
res     = "low"
cap     = "low"

[[corner]]
name    = "ff_rc_high"
process = "ff"
vdd     = 1.98
temp    = -40
res     = "high"
cap     = "high"

[[corner]]
name    = "sf"
process = "sf"
vdd     = 1.80
temp    = 27

[[corner]]
name    = "fs"
process = "fs"
vdd     = 1.80
temp    = 27

# ============================================================================
# Binding rows
# ============================================================================

[[spec]]
name    = "zt_min_code"
figure  = "frontend.zt_dbohm"
min     = 66
unit    = "dBOhm"
about   = "Transimpedance at 1 MHz, every gain code"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20

[[spec]]
name    = "bandwidth"
figure  = "frontend.bw_mhz"
min     = 2000
unit    = "MHz"
about   = "-3 dB bandwidth, every gain code"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20

[[spec]]
name    = "phase_margin"
figure  = "loop.pm_deg"
min     = 45
unit    = "deg"
about   = "Differential loop phase margin, every gain code"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20

[[spec]]
name    = "input_noise"
figure  = "frontend.noise_ua"
max     = 0.3
unit    = "uA"
about   = "Input-referred noise current, 1 kHz to 200 MHz, every gain code"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20

[[spec]]
name    = "supply_current"
figure  = "frontend.idd_ma"
max     = 2.5
unit    = "mA"
about   = "Supply current with the bias reference, every gain code"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20

[[spec]]
name    = "gain_monotonic"
figure  = "frontend.gain_step_db"
min     = 0
unit    = "dB"
about   = "Transimpedance step from each code to the next"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20

[[spec]]
name    = "dac_dnl"
figure  = "dac.dnl_lsb"
min     = -0.5
max     = 0.5
unit    = "LSB"
about   = "Gain DAC output current differential nonlinearity, every code step"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20

# ============================================================================
# Stretch rows
# ============================================================================

[[spec]]
name    = "zt_max_code"
figure  = "frontend.zt_top_dbohm"
min     = 78
unit    = "dBOhm"
about   = "Transimpedance at 1 MHz, maximum gain code"
corners = ["tt", "ss_hot", "ff_cold"]
samples = 20
stretch = true

[[spec]]
name    = "area"
figure  = "rx_frontend.area_um2"
max     = 20000
unit    = "um2"
about   = "Bounding box of the front end"
stretch = true
