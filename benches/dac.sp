* dac testbench
*-----------------------------------------------------------------------------
* dac.sp                       Gain DAC current per code and its sink headroom
*-----------------------------------------------------------------------------

.include $ROOT/build/bench/params.spice

*=============================================================================
* Front end with the DAC output brought out
*=============================================================================
* vidac sits between the DAC output and the replica, so i(vidac) is the
* current into idac, sunk out of the replica.
xcore   inp   inn   outp  outn  vcm  ibias  ref_dac  vdd  0  tia_core
xfb     inp   inn   outp  outn  vcm  idacr  0             tia_feedback
xdummy  inn   0                                           input_dummy_cap
xdac    b0    b1    b2    b3    ref_dac  idac  vdd  0     gain_dac
vidac   idacr idac   dc 0

*=============================================================================
* Supply, bias, load and photodiode
*=============================================================================
vdd     vdd   0      {vdd}
iref    vdd   ibias  {ibias}
cloadp  outp  0      {cload}
cloadn  outn  0      {cload}
cpd     inp   0      {cpd}

*=============================================================================
* Gain code
*=============================================================================
vb0     b0    0      dc 0
vb1     b1    0      dc 0
vb2     b2    0      dc 0
vb3     b3    0      dc 0

.options reltol=1e-5

*=============================================================================
* Measurements
*=============================================================================
.control
.include $ROOT/build/bench/codes.inc

* made before the first analysis, so it lives in the constants plot
let dac_i = vector(16)
let level = @vdd[dc]

let code = 0
while code < 16
  alter vb0 dc = level * bit0_code[code]
  alter vb1 dc = level * bit1_code[code]
  alter vb2 dc = level * bit2_code[code]
  alter vb3 dc = level * bit3_code[code]
  op
  let dac_i[code] = i(vidac)
  let code = code + 1
end

.include $ROOT/benches/measure/dnl.inc

* sink headroom at code 0
alter vb0 dc = level * bit0_code[0]
alter vb1 dc = level * bit1_code[0]
alter vb2 dc = level * bit2_code[0]
alter vb3 dc = level * bit3_code[0]
op
let sink_op = v(idac)
set sink_plot = $curplot

* vidac lifts idac to vdd at the start of the sweep and pulls it below the
* knee at the end. Past vidac = v(idac) the replica's gate rises as the
* current falls, so a further tenth of the supply leaves idac a few mV
* above vss.
let sweep_from = sink_op - level
let sweep_to   = sink_op + level / 10
let sweep_step = (sweep_to - sweep_from) / 400
dc vidac $&sweep_from $&sweep_to $&sweep_step
let meas_sink_v  = v(idac)
let meas_sink_i  = i(vidac)
let meas_sink_op = {$sink_plot}.sink_op
.include $ROOT/benches/measure/headroom.inc
let vctrl_margin_v = headroom
print vctrl_margin_v
.endc

.end
