* noise resistor
*-----------------------------------------------------------------------------
* noise_resistor.sp            Lone resistor fed by a current source
*-----------------------------------------------------------------------------

* cz puts the pole near 160 GHz, far above the band, so that bandwidth.inc
* finds a 3 dB point. With missing = 1 noise_plot is unset, with 2 it names
* the ac plot, with 3 zt_ref is removed and with 4 f_high. The noise run
* starts at fstart, which is the band's f_low unless a test moves it.

.param rz         = 1k
.param per_decade = 100
.param f_low      = 1k
.param f_high     = 200meg
.param f_zt       = 1meg
.param fstart     = {f_low}
.param missing    = 0

.csparam per_decade = {per_decade}
.csparam fstart     = {fstart}
.csparam missing    = {missing}
.csparam f_low      = {f_low}
.csparam f_high     = {f_high}
.csparam f_zt       = {f_zt}

iin  0    out  dc 0 ac 1
rz   out  0    {rz}
cz   out  0    1f

.control
noise v(out) iin dec $&per_decade $&fstart $&f_high
set noise_plot = $curplot

ac dec 20 1k 10t
let meas_zt = v(out)
.include $ROOT/benches/measure/bandwidth.inc

if missing eq 1
  unset noise_plot
end
if missing eq 2
  set noise_plot = $curplot
end
if missing eq 3
  unlet zt_ref
end
if missing eq 4
  set here = $curplot
  setplot const
  unlet f_high
  setplot $here
end
.include $ROOT/benches/measure/noise.inc
print noise_in
.endc
.end
