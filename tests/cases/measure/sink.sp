* sink
*-----------------------------------------------------------------------------
* sink.sp                      Current sinks of known knee for headroom.inc
*-----------------------------------------------------------------------------

* vsink holds the sink node and is swept down from vtop. The sink is the sum
* of the weighted parts below: a tanh sink i0 tanh(V/vk), a second one that
* starts at vshift, a level-1 nfet without channel-length modulation (its
* gate at vto + vov), a resistor and an ideal current. With garble = 1
* meas_sink_i is removed, with 2 meas_sink_op, with 3 meas_sink_v is cut
* short and with 4 the sweep is turned to rise.

.param i0      = 10u
.param vk      = 0.1
.param wtanh   = 1
.param wshift  = 0
.param vshift  = 0.4
.param vkshift = 0.05
.param wmos    = 0
.param vov     = 0.2
.param wres    = 0
.param rsink   = 10k
.param wflat   = 0
.param vop     = 0.5
.param vtop    = 1.8
.param vbottom = 1m
.param vstep   = 1m
.param garble  = 0

.csparam vop     = {vop}
.csparam vtop    = {vtop}
.csparam vbottom = {vbottom}
.csparam vstep   = {vstep}
.csparam garble  = {garble}

vsink   sink  0     dc 0
btanh   sink  0     i = {wtanh*i0}*tanh(v(sink)/{vk})
bshift  sink  0     i = {wshift*i0}*tanh(max(v(sink) - {vshift}, 0)/{vkshift})
bres    sink  0     i = {wres}*v(sink)/{rsink}
bflat   sink  0     i = {wflat*i0}

* The nfet's drain is a 0 V copy of the sink node, so that wmos = 0 takes
* it out without a floating node.
emos    drain 0     sink  0  1
vmos    drain dmos  dc 0
mnfet   dmos  gate  0     0  nlevel1 w=10u l=1u
vgate   gate  0     dc {0.5 + vov}
fmos    sink  0     vmos  {wmos}
.model nlevel1 nmos level=1 vto=0.5 kp=100u lambda=0

.control
dc vsink $&vtop $&vbottom -$&vstep
let meas_sink_v  = v(sink)
let meas_sink_i  = -i(vsink)
let meas_sink_op = vop

* damaged inputs
if garble eq 1
  unlet meas_sink_i
end
if garble eq 2
  unlet meas_sink_op
end
if garble eq 3
  let meas_sink_v = v(sink)[0,10]
end
if garble eq 4
  let sink_last = length(meas_sink_v) - 1
  let meas_sink_v   = meas_sink_v[sink_last,0]
  let meas_sink_i   = meas_sink_i[sink_last,0]
  unlet sink_last
end

.include $ROOT/benches/measure/headroom.inc
print headroom
.endc
.end
