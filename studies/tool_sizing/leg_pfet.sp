* feedback leg pfet slopes at a negative VDS
*-----------------------------------------------------------------------------
* leg_pfet.sp                  Leg pfet current and slopes about one point
*-----------------------------------------------------------------------------

.include corner.spice

*=============================================================================
* Leg pfet, source and well at inp
*=============================================================================
* The committed leg near its tt point at code 0: VSG 0.80 V, and outn 66 mV
* above inp under the mean photocurrent.
vin     inp   0     dc 0.80
vdrop   outn  inp   dc 0.066
vgate   g     0     dc 0
xleg    outn  g     inp   inp  sky130_fd_pr__pfet_01v8  L=0.25 W=16 nf=4 m=1

*=============================================================================
* Measurements
*=============================================================================
* -i(vdrop) is the current from outn through the leg into inp. Each slope is
* a 0.1 mV step of one source, so vin alone moves both ends together. base
* is made before the first analysis, so it lives in the constants plot and
* survives the later ones.
.control
let base = 0
op
let i_leg_ua = -i(vdrop) * 1e6
print i_leg_ua
let base = -i(vdrop)
alter vdrop dc = 0.0661
op
let gds_us = (-i(vdrop) - base) / 1e-4 * 1e6
print gds_us
alter vdrop dc = 0.066
alter vin dc = 0.8001
op
let minus_gm_us = (-i(vdrop) - base) / 1e-4 * 1e6
print minus_gm_us
alter vin dc = 0.80
alter vdrop dc = 0.0001
op
let gds0_us = -i(vdrop) / 1e-4 * 1e6
print gds0_us
.endc

.end
