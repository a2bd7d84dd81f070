* replica polarity study
*-----------------------------------------------------------------------------
* replica_polarity.sp          Replica pfet fed by a source or a sink
*-----------------------------------------------------------------------------

.include corner.spice

.param vcm   = 1.1
.param vleg  = 0.01
.param ihigh = 20u
.param ilow  = 5u
.csparam vleg = {vleg}

*=============================================================================
* Replica and leg pfets
*=============================================================================

* Diffusion areas are those of one contacted 6 um finger. The drain junction
* carries the whole replica current when the DAC pushes into vctrl.
.subckt leg_pfet d g s b
xm d g s b sky130_fd_pr__pfet_01v8 w=6 l=0.35 nf=1
+ ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
.ends

*=============================================================================
* Testbench
*=============================================================================

vdd   vdd   0  {vsupply}
vcm   vcm   0  {vcm}
vinp  inp   0  {vcm}

* Source from vdd, as a PMOS DAC would drive it
* The ideal source is free to drive the node above vdd, which no PMOS unit
* could do, so its node voltage is an upper bound.
isource       vdd          ctrl_source  {ihigh}
xrep_source   ctrl_source  ctrl_source  vcm  vcm  leg_pfet
vout_source   outn_source  0  {vcm - vleg}
xleg_source   outn_source  ctrl_source  inp  inp  leg_pfet

* Sink to vss at 20 uA
isink_high    ctrl_high    0  {ihigh}
xrep_high     ctrl_high    ctrl_high    vcm  vcm  leg_pfet
vout_high     outn_high    0  {vcm - vleg}
xleg_high     outn_high    ctrl_high    inp  inp  leg_pfet

* Sink to vss at 5 uA
isink_low     ctrl_low     0  {ilow}
xrep_low      ctrl_low     ctrl_low     vcm  vcm  leg_pfet
vout_low      outn_low     0  {vcm - vleg}
xleg_low      outn_low     ctrl_low     inp  inp  leg_pfet

.options reltol=1e-6 abstol=1e-15

*=============================================================================
* Analysis
*=============================================================================

.control
op

* Source from vdd
let vctrl_source       = v(ctrl_source)
let vsg_replica_source = v(vcm) - v(ctrl_source)
let id_replica_source  = @m.xrep_source.xm.msky130_fd_pr__pfet_01v8[id]
let ibd_replica_source = @m.xrep_source.xm.msky130_fd_pr__pfet_01v8[ibd]
let vth_replica_source = @m.xrep_source.xm.msky130_fd_pr__pfet_01v8[vth]
let ileg_source        = i(vout_source)
let rleg_source        = vleg / i(vout_source)
let rleg_gds_source    = 1 / @m.xleg_source.xm.msky130_fd_pr__pfet_01v8[gds]
print vctrl_source vsg_replica_source id_replica_source ibd_replica_source vth_replica_source
print ileg_source rleg_source rleg_gds_source

* Sink of ihigh
let vctrl_high       = v(ctrl_high)
let vsg_replica_high = v(vcm) - v(ctrl_high)
let id_replica_high  = @m.xrep_high.xm.msky130_fd_pr__pfet_01v8[id]
let ibd_replica_high = @m.xrep_high.xm.msky130_fd_pr__pfet_01v8[ibd]
let vth_replica_high = @m.xrep_high.xm.msky130_fd_pr__pfet_01v8[vth]
let ileg_high        = i(vout_high)
let rleg_high        = vleg / i(vout_high)
let rleg_gds_high    = 1 / @m.xleg_high.xm.msky130_fd_pr__pfet_01v8[gds]
print vctrl_high vsg_replica_high id_replica_high ibd_replica_high vth_replica_high
print ileg_high rleg_high rleg_gds_high

* Sink of ilow
let vctrl_low       = v(ctrl_low)
let vsg_replica_low = v(vcm) - v(ctrl_low)
let id_replica_low  = @m.xrep_low.xm.msky130_fd_pr__pfet_01v8[id]
let ibd_replica_low = @m.xrep_low.xm.msky130_fd_pr__pfet_01v8[ibd]
let vth_replica_low = @m.xrep_low.xm.msky130_fd_pr__pfet_01v8[vth]
let ileg_low        = i(vout_low)
let rleg_low        = vleg / i(vout_low)
let rleg_gds_low    = 1 / @m.xleg_low.xm.msky130_fd_pr__pfet_01v8[gds]
print vctrl_low vsg_replica_low id_replica_low ibd_replica_low vth_replica_low
print ileg_low rleg_low rleg_gds_low

.endc

.end
