* stage 1 sweep
*-----------------------------------------------------------------------------
* sweep.sp                     gm/ID sweep of the stage 1 devices
*-----------------------------------------------------------------------------

.include corner.spice

.param vds_sweep = 0.7
.param vsb_pair  = 0.3
.param ramp      = 1u

*=============================================================================
* Gate ramps and drains
*=============================================================================

* The gate ramps from 0 to 1.8 V in 1 us, so the gate current is Cgg times
* 1.8 V/us. The op point value [cgg] leaves out the overlap capacitance.
vgn   gn   0  pwl(0 0 {ramp} 1.8)
vgp   gp   0  pwl(0 0 {ramp} -1.8)
vdn   dn   0  {vds_sweep}
vdp   dp   0  {-vds_sweep}
vbs   bs   0  {-vsb_pair}

*=============================================================================
* nfet, source on the body
*=============================================================================

vgxn015 gn gxn015 0
vgxn025 gn gxn025 0
vgxn050 gn gxn050 0
vgxn100 gn gxn100 0
xn015  dn gxn015 0 0  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xn025  dn gxn025 0 0  sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xn050  dn gxn050 0 0  sky130_fd_pr__nfet_01v8 w=2 l=0.5  nf=1
xn100  dn gxn100 0 0  sky130_fd_pr__nfet_01v8 w=2 l=1.0  nf=1

*=============================================================================
* nfet, source above the body as in the pair
*=============================================================================

vgxs015 gn gxs015 0
vgxs025 gn gxs025 0
vgxs050 gn gxs050 0
vgxs100 gn gxs100 0
xs015  dn gxs015 0 bs sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
xs025  dn gxs025 0 bs sky130_fd_pr__nfet_01v8 w=2 l=0.25 nf=1
xs050  dn gxs050 0 bs sky130_fd_pr__nfet_01v8 w=2 l=0.5  nf=1
xs100  dn gxs100 0 bs sky130_fd_pr__nfet_01v8 w=2 l=1.0  nf=1

*=============================================================================
* pfet, source on the body
*=============================================================================

vgxp015 gp gxp015 0
vgxp025 gp gxp025 0
vgxp050 gp gxp050 0
vgxp100 gp gxp100 0
xp015  dp gxp015 0 0  sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
xp025  dp gxp025 0 0  sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
xp050  dp gxp050 0 0  sky130_fd_pr__pfet_01v8 w=2 l=0.5  nf=1
xp100  dp gxp100 0 0  sky130_fd_pr__pfet_01v8 w=2 l=1.0  nf=1

.options reltol=1e-5 abstol=1e-15

*=============================================================================
* Run
*=============================================================================

.control
set wr_singlescale
set wr_vecnames

foreach dev xn015 xn025 xn050 xn100 xs015 xs025 xs050 xs100
  save v(gn) i(vg{$dev}) @m.{$dev}.msky130_fd_pr__nfet_01v8[id] @m.{$dev}.msky130_fd_pr__nfet_01v8[gm] @m.{$dev}.msky130_fd_pr__nfet_01v8[gds] @m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat] @m.{$dev}.msky130_fd_pr__nfet_01v8[vth]
end
foreach dev xp015 xp025 xp050 xp100
  save v(gp) i(vg{$dev}) @m.{$dev}.msky130_fd_pr__pfet_01v8[id] @m.{$dev}.msky130_fd_pr__pfet_01v8[gm] @m.{$dev}.msky130_fd_pr__pfet_01v8[gds] @m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat] @m.{$dev}.msky130_fd_pr__pfet_01v8[vth]
end

tran 2n 1u 0 2n
let slope = 1.8/1u

foreach dev xn015 xn025 xn050 xn100 xs015 xs025 xs050 xs100
  let vgs   = v(gn)
  let id    = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[id])
  let gm    = @m.{$dev}.msky130_fd_pr__nfet_01v8[gm]
  let gds   = @m.{$dev}.msky130_fd_pr__nfet_01v8[gds]
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vdsat])
  let vth   = abs(@m.{$dev}.msky130_fd_pr__nfet_01v8[vth])
  let cgg   = abs(i(vg{$dev}))/slope
  wrdata {$dev}.dat vgs id gm gds vdsat vth cgg
end

foreach dev xp015 xp025 xp050 xp100
  let vgs   = -v(gp)
  let id    = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[id])
  let gm    = @m.{$dev}.msky130_fd_pr__pfet_01v8[gm]
  let gds   = @m.{$dev}.msky130_fd_pr__pfet_01v8[gds]
  let vdsat = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let vth   = abs(@m.{$dev}.msky130_fd_pr__pfet_01v8[vth])
  let cgg   = abs(i(vg{$dev}))/slope
  wrdata {$dev}.dat vgs id gm gds vdsat vth cgg
end
.endc

.end
