* loop testbench
*-----------------------------------------------------------------------------
* loop.sp                      Differential loop phase margin per code
*-----------------------------------------------------------------------------

.include $ROOT/build/bench/params.spice

*=============================================================================
* Front end, opened at the core gates
*=============================================================================
* The feedback side of the inputs (legs, photodiode, dummy capacitor) is
* inpf and innf. The probe sits between them and the core gates inp and inn.
xcore   inp   inn   outp  outn  vcm  ibias  ref_dac  vdd  0  tia_core
xfb     inpf  innf  outp  outn  vcm  idac   0       tia_feedback
xdummy  innf  0                                     input_dummy_cap

*=============================================================================
* Probe
*=============================================================================
vtianp  inpf  inp    dc 0  ac 0.5
vtiann  innf  inn    dc 0  ac -0.5
itianp  0     inpf   dc 0  ac 0
itiann  0     innf   dc 0  ac 0

*=============================================================================
* Supply, bias, load and photodiode
*=============================================================================
vdd     vdd   0      {vdd}
iref    vdd   ibias  {ibias}
cloadp  outp  0      {cload}
cloadn  outn  0      {cload}
cpd     inpf  0      {cpd}
ipd     inpf  0      dc 0

*=============================================================================
* Gain DAC and code
*=============================================================================
* The bit sources are set for each code in the control block.
xdac    b0    b1    b2    b3    ref_dac  idac  vdd  0   gain_dac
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
let level = @vdd[dc]

foreach mean 0 1
  let code = 0
  while code < 16
    alter vb0 dc = level * bit0_code[code]
    alter vb1 dc = level * bit1_code[code]
    alter vb2 dc = level * bit2_code[code]
    alter vb3 dc = level * bit3_code[code]
    if $mean eq 1
      alter ipd dc = ipd_code[code]
    else
      alter ipd dc = 0
    end

    * differential voltage injection
    alter vtianp acmag = 0.5
    alter vtiann acmag = -0.5
    alter itianp acmag = 0
    alter itiann acmag = 0
    ac dec 20 100k 50g
    let tian_v1 = v(inpf) - v(innf)
    let tian_i1 = i(vtianp) - i(vtiann)
    set tian_first = $curplot

    * differential current injection
    alter vtianp acmag = 0
    alter vtiann acmag = 0
    alter itianp acmag = 0.5
    alter itiann acmag = -0.5
    ac dec 20 100k 50g
    let tian_v2 = v(inpf) - v(innf)
    let tian_i2 = i(vtianp) - i(vtiann)
    let tian_v1 = {$tian_first}.tian_v1
    let tian_i1 = {$tian_first}.tian_i1
.include $ROOT/benches/measure/tian.inc
.include $ROOT/benches/measure/phase_margin.inc
    let pm_deg = pm
    print pm_deg

    let code = code + 1
  end
end

* common-mode loop of the signal path, at the ends of the code range
alter ipd dc = 0
foreach code 0 15
  alter vb0 dc = level * bit0_code[$code]
  alter vb1 dc = level * bit1_code[$code]
  alter vb2 dc = level * bit2_code[$code]
  alter vb3 dc = level * bit3_code[$code]
  alter vtianp acmag = 0.5
  alter vtiann acmag = 0.5
  alter itianp acmag = 0
  alter itiann acmag = 0
  ac dec 20 100k 50g
  let tian_v1 = v(inpf) + v(innf)
  let tian_i1 = i(vtianp) + i(vtiann)
  set tian_first = $curplot
  alter vtianp acmag = 0
  alter vtiann acmag = 0
  alter itianp acmag = 0.5
  alter itiann acmag = 0.5
  ac dec 20 100k 50g
  let tian_v2 = v(inpf) + v(innf)
  let tian_i2 = i(vtianp) + i(vtiann)
  let tian_v1 = {$tian_first}.tian_v1
  let tian_i1 = {$tian_first}.tian_i1
.include $ROOT/benches/measure/tian.inc
.include $ROOT/benches/measure/loop_peak.inc
  let cm_loop_peak_db = pm_peak_db
  print cm_loop_peak_db
end
.endc

.end
