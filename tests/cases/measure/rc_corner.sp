* rc corner
*-----------------------------------------------------------------------------
* rc_corner.sp                 Single-pole transimpedance for bandwidth.inc
*-----------------------------------------------------------------------------

.param twopi  = 6.283185307179586
.param rz     = 1k
.param pole   = 50meg
.param fstart = 1k
.param fstop  = 100g
.param per    = 50
.param garble = 0
.param f_zt   = 1meg

.csparam fstart = {fstart}
.csparam fstop  = {fstop}
.csparam per    = {per}
.csparam garble = {garble}
.csparam f_zt   = {f_zt}

iin  0    out  dc 0 ac 1
rz   out  0    {rz}
cz   out  0    {1/(twopi*rz*pole)}

.control
ac dec $&per $&fstart $&fstop
let meas_zt = v(out)

* damaged inputs
if garble eq 1
  unlet meas_zt
end
if garble eq 2
  let meas_zt = v(out)[0,10]
end
if garble eq 3
  let meas_zt = v(out)*(vector(length(frequency)) ne 5)
end
if garble eq 4
  set rc_plot = $curplot
  setplot const
  unlet f_zt
  setplot $rc_plot
end
if garble eq 5
  let f_zt = vector(2) + 1e6
end

.include $ROOT/benches/measure/bandwidth.inc
print zt_ref zt_db bw
.endc
.end
