* supply rejection study
*-----------------------------------------------------------------------------
* supply_rejection.sp          Supply ripple to differential output, transient
*-----------------------------------------------------------------------------

* run.sh runs the deck in build/studies/datasheet/supply_rejection
.include ../../../datasheet/corners/tt.spice
.include ../../../netlist/rx_frontend.spice
.include ../../../bench/params.spice

.param ripple = 1m
.param f_ripple = 1meg
.param periods = 8

*=============================================================================
* Front end
*=============================================================================
xfe     inp   inn   outp  outn  b0  b1  b2  b3  ibias  vdd  0  rx_frontend

*=============================================================================
* Supply, bias and load
*=============================================================================
* The sine starts at phase zero from the operating point at vdd.
vdd     vdd   0      dc {vdd}  sin({vdd} {ripple} {f_ripple})
iref    vdd   ibias  {ibias}
cloadp  outp  0      {cload}
cloadn  outn  0      {cload}

*=============================================================================
* Photodiode, dark
*=============================================================================
cpd     inp   0      {cpd}
ipd     inp   0      dc 0

*=============================================================================
* Gain code
*=============================================================================
vb0     b0    0      dc 0
vb1     b1    0      dc 0
vb2     b2    0      dc 0
vb3     b3    0      dc 0

.csparam ripple   = {ripple}
.csparam f_ripple = {f_ripple}
.csparam periods  = {periods}
.options reltol=1e-5

*=============================================================================
* Transient
*=============================================================================
.control
.include ../../../bench/codes.inc

let level = @vdd[dc]
let t_stop = periods / f_ripple
let t_step = 1 / (f_ripple * 1000)
set wr_singlescale
set wr_vecnames
set numdgt=12

* The rows are put on a uniform grid of 1000 points a period, so that the
* fit in agreement.py takes whole periods with equal weight.
foreach supply_code 0 15
  let code = $supply_code
  alter vb0 dc = level * bit0_code[code]
  alter vb1 dc = level * bit1_code[code]
  alter vb2 dc = level * bit2_code[code]
  alter vb3 dc = level * bit3_code[code]
  destroy all
  tran $&t_step $&t_stop 0 $&t_step
  linearize v(outp) v(outn) v(vdd)
  let vout = v(outp) - v(outn)
  let vsupply = v(vdd)
  wrdata ripple_code_{$supply_code}.txt vout vsupply
end
.endc

.end
