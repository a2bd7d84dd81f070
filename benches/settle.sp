* settle testbench
*-----------------------------------------------------------------------------
* settle.sp                    Common-mode loop margins and start-up settling
*-----------------------------------------------------------------------------

.include $ROOT/build/bench/params.spice

*=============================================================================
* Core rebuilt from its cells, for the common-mode loop probes
*=============================================================================
* Same wiring as tia_core, with a probe in each load gate line between the
* common-mode amplifier (vlNa) and the stage (vlN).
x1      inp   inn   o1p   o1n   cm1  vl1  ibias  vdd  0  tia_stage1
x2      o1p   o1n   o2p   o2n   cm2  vl2  ibias  vdd  0  tia_stage2
x3      o2p   o2n   outp  outn  cm3  vl3  ibias  vdd  0  tia_stage3
xc1     cm1   vref  vl1a  ibias vdd  0                   tia_cmfb
xc2     cm2   vref  vl2a  ibias vdd  0                   tia_cmfb
xc3     cm3   vref  vl3a  ibias vdd  0                   tia_cmfb
xb      ibias cm3   vref  vcm   ref_dac  vdd  0          tia_bias
xfb     inp   inn   outp  outn  vcm  idac  0             tia_feedback
xdummy  inn   0                                          input_dummy_cap

vtian1  vl1a  vl1    dc 0  ac 0
vtian2  vl2a  vl2    dc 0  ac 0
vtian3  vl3a  vl3    dc 0  ac 0
itian1  0     vl1a   dc 0  ac 0
itian2  0     vl2a   dc 0  ac 0
itian3  0     vl3a   dc 0  ac 0

vdd     vdd   0      {vdd}
iref    vdd   ibias  {ibias}
cloadp  outp  0      {cload}
cloadn  outn  0      {cload}
cpd     inp   0      {cpd}

xdac    b0    b1    b2    b3    ref_dac  idac  vdd  0   gain_dac
vb0     b0    0      dc 0
vb1     b1    0      dc 0
vb2     b2    0      dc 0
vb3     b3    0      dc 0

*=============================================================================
* Whole front end for the start-up transient
*=============================================================================
* The supply and the bias current ramp up together in 1 us. At 4 us both
* inputs take an equal 20 uA pulse of 20 ns, a kick of about 0.27 V on the
* photodiode capacitance.
xcoret  inpt  innt  outpt outnt vcmt ibiast ref_dact vddt 0  tia_core
xfbt    inpt  innt  outpt outnt vcmt idact  0       tia_feedback
xdummyt innt  0                                     input_dummy_cap

vddt    vddt  0      pwl(0 0 1u {vdd})
ireft   vddt  ibiast pwl(0 0 1u {ibias})
cloadpt outpt 0      {cload}
cloadnt outnt 0      {cload}
cpdt    inpt  0      {cpd}
ikickp  0     inpt   pulse(0 20u 4u 1n 1n 20n 1)
ikickn  0     innt   pulse(0 20u 4u 1n 1n 20n 1)

* code 0, every bit low
xdact   0     0     0     0     ref_dact idact vddt 0   gain_dac

.options reltol=1e-5

*=============================================================================
* Measurements
*=============================================================================
.control
.include $ROOT/build/bench/codes.inc
let level = @vdd[dc]

* common-mode loop of each stage, at the ends of the code range
foreach code 0 15
  alter vb0 dc = level * bit0_code[$code]
  alter vb1 dc = level * bit1_code[$code]
  alter vb2 dc = level * bit2_code[$code]
  alter vb3 dc = level * bit3_code[$code]
  foreach loop 1 2 3
    alter vtian{$loop} acmag = 1
    alter itian{$loop} acmag = 0
    ac dec 20 10k 50g
    let tian_v1 = v(vl{$loop}a)
    let tian_i1 = i(vtian{$loop})
    set tian_first = $curplot

    alter vtian{$loop} acmag = 0
    alter itian{$loop} acmag = 1
    ac dec 20 10k 50g
    let tian_v2 = v(vl{$loop}a)
    let tian_i2 = i(vtian{$loop})
    let tian_v1 = {$tian_first}.tian_v1
    let tian_i1 = {$tian_first}.tian_i1
    alter itian{$loop} acmag = 0
.include $ROOT/benches/measure/tian.inc
.include $ROOT/benches/measure/phase_margin.inc
    let cm_pm_deg = pm
    print cm_pm_deg
  end
end

* start-up from a supply ramp
tran 1n 4u
let meas_v      = (v(outpt) + v(outnt)) / 2
let settle_from = 0
let settle_tol  = 0.01
.include $ROOT/benches/measure/settle.inc
let startup_settle_us = settle_time * 1e6
let startup_cm_v      = meas_v[length(meas_v) - 1]
print startup_settle_us startup_cm_v

* common-mode kick at the inputs
tran 1n 6u
let meas_v      = (v(outpt) + v(outnt)) / 2
let settle_from = 4u
let settle_tol  = 0.01
.include $ROOT/benches/measure/settle.inc
let kick_settle_ns = settle_time * 1e9
print kick_settle_ns
.endc

.end
