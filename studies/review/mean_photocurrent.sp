* mean photocurrent study
*-----------------------------------------------------------------------------
* mean_photocurrent.sp         Feedback leg resistance under mean current
*-----------------------------------------------------------------------------

.include corner.spice

.param vcm    = 1.1
.param poly_l = 8.08
.param rleg   = 2300
.param iphoto = 20u
.param vstep  = 1m
.param istep  = 200n
.csparam rleg   = {rleg}
.csparam iphoto = {iphoto}
.csparam vstep  = {vstep}
.csparam istep  = {istep}

*=============================================================================
* Feedback leg
*=============================================================================

.subckt feedback_leg in out ctrl
xpoly in  out  0   sky130_fd_pr__res_high_po w=0.35 l={poly_l}
xpfet out ctrl in in sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
.ends

*=============================================================================
* Testbench
*=============================================================================

* Leg for the vctrl search, with 1 mV split evenly about vcm
vin_search   in_search   0  {vcm + vstep/2}
vout_search  out_search  0  {vcm - vstep/2}
vctrl_search ctrl_search 0  0
xsearch      in_search   out_search  ctrl_search  feedback_leg

* Leg under test, with outn held and inp set by the mean current
voutn  outn  0  {vcm}
vctrl  ctrl  0  0
iphoto inp   0  dc 0 ac 1
xleg   inp   outn  ctrl  feedback_leg

* Leg placed as in the closed loop, where the differential loop holds inn at
* inp, inn carries no current, so outp equals inp, and the common-mode control
* holds the mean of outp and outn at vcm. outn then sits half the leg drop
* above vcm and inp half below it.
eloop  outn_loop  0  vol = '2*vcm - v(inp_loop)'
iloop  inp_loop   0  dc 0 ac 1
xloop  inp_loop   outn_loop  ctrl  feedback_leg

.options reltol=1e-7 vntol=1e-10 abstol=1e-15

*=============================================================================
* Analysis
*=============================================================================

.control

* Poly resistance
op
let rpoly = (v(in_search) - v(out_search)) / @r.xsearch.xpoly.rbody[i]
print rpoly

* Gate voltage for rleg at zero current
dc vctrl_search -1.5 1.0 1m
let rsearch = vstep / i(vout_search)
meas dc vctrl_set find v(ctrl_search) when rsearch=rleg
alter vctrl dc = $&vctrl_set
print vctrl_set

* Each point is read twice, by AC at 1 kHz and by a two-point DC step of
* istep. The step is a DC sweep, because a voltage carried between plots in a
* shell variable keeps only six digits.

* No mean current
alter iphoto dc = 0
op
let vdrop_zero = v(outn) - v(inp)
let vth_zero   = @m.xleg.xpfet.msky130_fd_pr__pfet_01v8[vth]
print vdrop_zero vth_zero
ac lin 1 1k 1k
let rac_zero = mag(v(inp))
print rac_zero
set rac_zero = "$&rac_zero"
let ilow  = 0 - istep/2
let ihigh = 0 + istep/2
dc iphoto $&ilow $&ihigh $&istep
let rstep_zero = (v(inp)[0] - v(inp)[1]) / istep
print rstep_zero

* Mean current out of inp
alter iphoto dc = iphoto
op
let vdrop_out = v(outn) - v(inp)
let vth_out   = @m.xleg.xpfet.msky130_fd_pr__pfet_01v8[vth]
print vdrop_out vth_out
ac lin 1 1k 1k
let rac_out = mag(v(inp))
print rac_out
set rac_out = "$&rac_out"
let ilow  = iphoto - istep/2
let ihigh = iphoto + istep/2
dc iphoto $&ilow $&ihigh $&istep
let rstep_out = (v(inp)[0] - v(inp)[1]) / istep
print rstep_out

* Mean current into inp
alter iphoto dc = -iphoto
op
let vdrop_in = v(outn) - v(inp)
let vth_in   = @m.xleg.xpfet.msky130_fd_pr__pfet_01v8[vth]
print vdrop_in vth_in
ac lin 1 1k 1k
let rac_in = mag(v(inp))
print rac_in
set rac_in = "$&rac_in"
let ilow  = -iphoto - istep/2
let ihigh = -iphoto + istep/2
dc iphoto $&ilow $&ihigh $&istep
let rstep_in = (v(inp)[0] - v(inp)[1]) / istep
print rstep_in

* Closed-loop placement, no mean current and mean current out of inp
alter iloop dc = 0
ac lin 1 1k 1k
let rloop_zero = mag(v(outn_loop) - v(inp_loop))
print rloop_zero
set rloop_zero = "$&rloop_zero"
alter iloop dc = iphoto
op
let vinp_loop  = v(inp_loop)
let voutn_loop = v(outn_loop)
print vinp_loop voutn_loop
ac lin 1 1k 1k
let rloop_out = mag(v(outn_loop) - v(inp_loop))
print rloop_out
set rloop_out = "$&rloop_out"
let zt_change_loop = 20 * log10($rloop_out / $rloop_zero)
print zt_change_loop

let zt_change_out = 20 * log10($rac_out / $rac_zero)
let zt_change_in  = 20 * log10($rac_in / $rac_zero)
print zt_change_out zt_change_in

.endc

.end
