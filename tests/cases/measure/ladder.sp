* ladder
*-----------------------------------------------------------------------------
* ladder.sp                    Resistor ladder stepped through four codes
*-----------------------------------------------------------------------------

* Code k feeds 1 A of ac into tap k + 1 and the transimpedance is read at
* the top, so it is the resistance below the tap. ctop sets a pole near
* 30 MHz for bandwidth.inc. With falling = 1 the codes run from 3 down to 0,
* and with forget = 1 step_prev_db is never kept.

.param r1      = 1k
.param r2      = 1.1519
.param r3      = 1.00115k
.param r4      = 0.6k
.param falling = 0
.param forget  = 0
.param f_zt    = 1meg

.csparam falling = {falling}
.csparam forget  = {forget}
.csparam f_zt    = {f_zt}

r1    t1   0    {r1}
r2    t2   t1   {r2}
r3    t3   t2   {r3}
r4    t4   t3   {r4}
ctop  t4   0    2p
i0    0    t1   dc 0 ac 0
i1    0    t2   dc 0 ac 0
i2    0    t3   dc 0 ac 0
i3    0    t4   dc 0 ac 0

.control
set numdgt = 10
let step = 0
while step lt 4
  if falling
    let code = 3 - step
  else
    let code = step
  end
  alter i$&code acmag = 1
  ac dec 50 1k 100g
  alter i$&code acmag = 0

  let meas_zt = v(t4)
  .include $ROOT/benches/measure/bandwidth.inc
  print zt_db
  if step gt 0
    .include $ROOT/benches/measure/gain_step.inc
    print step_db
  end

  if forget eq 0
    set step_plot = $curplot
    setplot const
    let step_prev_db = {$step_plot}.zt_db
    setplot $step_plot
  end
  let step = step + 1
end
.endc
.end
