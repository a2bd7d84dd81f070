* stage 1 at one corner
*-----------------------------------------------------------------------------
* stage.sp                     Stage 1 bias, gain, bandwidth and noise
*-----------------------------------------------------------------------------

.include corner.spice
.include sizes.spice

.param vcm   = 1.1
.param cwire = 10f
.param itail = 400u
.param rsense = 1.8k
.csparam rsense = {rsense}

*=============================================================================
* Stage 1 with the committed sizes
*=============================================================================

* Same devices and nets as xschem/tia_stage1.sch. W is the total width of
* w times nf, and the diffusion areas follow the schematic's expressions.
.subckt tia_stage1 inp inn outp outn vload vtail vdd vss
XM4 outn vload vdd  vdd sky130_fd_pr__pfet_01v8 l={load_l} w={load_w*load_nf} nf={load_nf}
+ ad={int((load_nf+1)/2)*load_w*0.29} pd={2*int((load_nf+1)/2)*(load_w+0.29)}
+ as={int((load_nf+2)/2)*load_w*0.29} ps={2*int((load_nf+2)/2)*(load_w+0.29)}
+ nrd={0.29/(load_w*load_nf)} nrs={0.29/(load_w*load_nf)} sa=0 sb=0 sd=0
XM5 outp vload vdd  vdd sky130_fd_pr__pfet_01v8 l={load_l} w={load_w*load_nf} nf={load_nf}
+ ad={int((load_nf+1)/2)*load_w*0.29} pd={2*int((load_nf+1)/2)*(load_w+0.29)}
+ as={int((load_nf+2)/2)*load_w*0.29} ps={2*int((load_nf+2)/2)*(load_w+0.29)}
+ nrd={0.29/(load_w*load_nf)} nrs={0.29/(load_w*load_nf)} sa=0 sb=0 sd=0
XM1 outn inp   tail vss sky130_fd_pr__nfet_01v8 l={pair_l} w={pair_w*pair_nf} nf={pair_nf}
+ ad={int((pair_nf+1)/2)*pair_w*0.29} pd={2*int((pair_nf+1)/2)*(pair_w+0.29)}
+ as={int((pair_nf+2)/2)*pair_w*0.29} ps={2*int((pair_nf+2)/2)*(pair_w+0.29)}
+ nrd={0.29/(pair_w*pair_nf)} nrs={0.29/(pair_w*pair_nf)} sa=0 sb=0 sd=0
XM2 outp inn   tail vss sky130_fd_pr__nfet_01v8 l={pair_l} w={pair_w*pair_nf} nf={pair_nf}
+ ad={int((pair_nf+1)/2)*pair_w*0.29} pd={2*int((pair_nf+1)/2)*(pair_w+0.29)}
+ as={int((pair_nf+2)/2)*pair_w*0.29} ps={2*int((pair_nf+2)/2)*(pair_w+0.29)}
+ nrd={0.29/(pair_w*pair_nf)} nrs={0.29/(pair_w*pair_nf)} sa=0 sb=0 sd=0
XM3 tail vtail vss  vss sky130_fd_pr__nfet_01v8 l={tail_l} w={tail_w*tail_nf} nf={tail_nf}
+ ad={int((tail_nf+1)/2)*tail_w*0.29} pd={2*int((tail_nf+1)/2)*(tail_w+0.29)}
+ as={int((tail_nf+2)/2)*tail_w*0.29} ps={2*int((tail_nf+2)/2)*(tail_w+0.29)}
+ nrd={0.29/(tail_w*tail_nf)} nrs={0.29/(tail_w*tail_nf)} sa=0 sb=0 sd=0
.ends

*=============================================================================
* Testbench
*=============================================================================

vdd   vdd   0  {vsupply}
vcm   cm    0  {vcm}
vin   in    0  dc 0 ac 1
einp  inp   cm in 0  0.5
einn  inn   cm in 0 -0.5

* Ideal bias
* Each bias is held by a DC servo behind a 1 GH choke and a 1 F capacitor, so
* it is exact at DC and a fixed, noiseless voltage at every AC frequency.
vsense vssdut 0  0
bload  loadset 0  v = 0.9 + 1e4*((v(outp) + v(outn))/2 - {vcm})
btail  tailset 0  v = 0.8 + 1e6*({itail} - i(vsense))
lload  loadset vload 1g
ltail  tailset vtail 1g
cload  vload 0  1
ctail  vtail 0  1

xdut  inp   inn   outp  outn  vload vtail vdd vssdut tia_stage1

* A copy of the stage stands for the next stage's input
xnext outn  outp  nextp nextn vload vtail vdd 0 tia_stage1
cwp   outp  0  {cwire}
cwn   outn  0  {cwire}
cnp   nextp 0  {cwire}
cnn   nextn 0  {cwire}

* Resistive common-mode sense, open except in the last pass
rsp   outp  sense {rsense}
rsn   outn  sense {rsense}

.options reltol=1e-5

*=============================================================================
* Run
*=============================================================================

.control
alter rsp = 1e15
alter rsn = 1e15

* Operating point
op
let vocm  = (v(outp) + v(outn))/2
let itail = i(vsense)
print v(vdd) v(vtail) v(vload) v(outp) v(outn) vocm v(xdut.tail) itail > op.txt
foreach dev xm1 xm2 xm3
  print @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[id] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[gm] @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[gds] >> op.txt
end
foreach dev xm4 xm5
  print @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[id] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[gm] @m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[gds] >> op.txt
end

* Gain and bandwidth
ac dec 50 1meg 100g
let gain = mag(v(outp) - v(outn))
meas ac gain_1meg find gain at=1meg
let edge = gain_1meg/sqrt(2)
meas ac f3db when gain = edge fall=1
print gain_1meg f3db > ac.txt

* Input-referred noise
noise v(outp, outn) vin dec 20 1k 10g
setplot noise1
wrdata noise.dat inoise_spectrum

* Noise shares
noise v(outp, outn) vin dec 1 1k 1meg 1
setplot noise3
let pair  = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8^2
let load  = onoise.m.xdut.xm4.msky130_fd_pr__pfet_01v8^2 + onoise.m.xdut.xm5.msky130_fd_pr__pfet_01v8^2
let total = onoise_spectrum^2
wrdata shares.dat pair/total load/total

* Gain with a resistive sense
alter rsp = $&rsense
alter rsn = $&rsense
ac dec 50 1meg 100g
let gain = mag(v(outp) - v(outn))
meas ac gain_1meg find gain at=1meg
let edge = gain_1meg/sqrt(2)
meas ac f3db when gain = edge fall=1
print gain_1meg f3db > ac_sense.txt
.endc

.end
