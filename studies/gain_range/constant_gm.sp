* constant-gm bias reference at one corner
*-----------------------------------------------------------------------------
* constant_gm.sp               Beta-multiplier bias reference with start-up
*-----------------------------------------------------------------------------

.include corner.spice

.param rlength = 3.64
.param units   = 4
.param tramp   = 1u
.param tstop   = 20u
.csparam tstop = {tstop}

*=============================================================================
* Reference
*=============================================================================

* XM1 is the core's bias diode, so ibias is the node the tails mirror from.
XM1  d1     ibias  0      0    sky130_fd_pr__nfet_01v8  L=0.5  W=2     nf=1  m=1
XM2  d2     ibias  source 0    sky130_fd_pr__nfet_01v8  L=0.5  W=2     nf=1  m={units}
XR1  source 0      0           sky130_fd_pr__res_high_po W=0.35 L={rlength} mult=1 m=1
XM3  pgate  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  L=1    W=16    nf=4  m=1
XM4  ibias  pgate  vdd    vdd  sky130_fd_pr__pfet_01v8  L=1    W=16    nf=4  m=1

vsense1 ibias d1  0
vsense2 pgate d2  0

*=============================================================================
* Start-up
*=============================================================================

* XS1 holds kick high while the reference is off, and XS3 then pulls pgate to
* ground. Once ibias rises, XS2 pulls kick low and XS3 turns off, leaving the
* long XS1 as the only start-up current on the supply. XS3 sinks to ground
* rather than into ibias because at ss_cold a pfet and an nfet threshold in
* series leave too little of 1.62 V to start through that path.
XS1  kick   0      vdd    vdd  sky130_fd_pr__pfet_01v8  L=20   W=0.42  nf=1  m=1
XS2  kick   ibias  0      0    sky130_fd_pr__nfet_01v8  L=0.5  W=2     nf=1  m=1
XS3  pgate  kick   0      0    sky130_fd_pr__nfet_01v8  L=0.5  W=1     nf=1  m=1

*=============================================================================
* Supply
*=============================================================================

* The ramp starts from 0 V, so the transient begins in the zero-current state.
vdd  vdd  0  dc {vsupply} pwl(0 0 {tramp} {vsupply})

*=============================================================================
* Analysis
*=============================================================================

.control
* i_ref_ua is made before the first analysis, so it lives in the constants
* plot and the transient can still read it. It is printed alone because a
* print that mixes plots prefixes each name with its plot.
let i_ref_ua = 0
op
let i_ref_ua   = i(vsense1) * 1e6
let i_m2_ua    = i(vsense2) * 1e6
let supply_ua  = -i(vdd) * 1e6
let r_ohm      = v(source) / i(vsense2)
let gm_m1_us   = @m.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_r       = gm_m1_us * 1e-6 * r_ohm
let v_ibias    = v(ibias)
let v_pgate    = v(pgate)
let v_kick     = v(kick)
print i_ref_ua
print i_m2_ua supply_ua r_ohm gm_m1_us gm_r v_ibias v_pgate v_kick

tran 10n $&tstop
let i_start_ua = i(vsense1)[0] * 1e6
let i_tran_ua  = i(vsense1)[length(time) - 1] * 1e6
let start_ratio = i_tran_ua / i_ref_ua
let settle = 0.99 * i_ref_ua * 1e-6
meas tran t_settle when i(vsense1) = settle rise=1
print i_start_ua i_tran_ua start_ratio
.endc

.end
