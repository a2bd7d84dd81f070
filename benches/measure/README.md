# Measure files

The sign-off benches take their measurements from the ngspice control-language files in this folder, so that every bench measures bandwidth, phase margin, noise, gain steps, settling, DAC linearity and sink headroom the same way. A bench sets the agreed inputs in its `.control` section and then pulls a file in with `.include $ROOT/benches/measure/NAME.inc`. Both signoff and plain ngspice expand such a line in place, also inside a `while` loop, so a file can be included once per gain code.

## 1. Operation

Each file reads vectors of the current plot, sets its outputs there and removes its own working vectors, whose names start with the prefix of the file (`bw_`, `pm_`, `peak_`, `tian_`, `noise_`, `settle_`, `dnl_`, `headroom_`). It removes its outputs before it starts, so an output never survives from an earlier include. A file prints nothing when it succeeds, and the bench prints the figures itself (`print bw` or `echo "bw = $&bw"`). `dnl.inc` is the exception and prints its own figures (section 6). Every value is in SI units.

The files and their contracts are listed below. Inputs are vectors of the current plot unless the table says otherwise. The frequencies `f_zt`, `f_low` and `f_high` are the bench conditions, which a bench takes from `build/bench/frequencies.inc` before its first analysis, so that they live in the const plot.

| File | Bench runs before | Inputs | Outputs |
|---|---|---|---|
| `bandwidth.inc` | ac | `meas_zt`, complex transimpedance (V/A), `f_zt`, reference frequency (Hz) | `zt_ref` (Ohm), `zt_db` (dBOhm), `bw` (Hz) |
| `phase_margin.inc` | ac | `meas_loop`, complex loop gain T | `pm` (deg), `pm_peak_db` (dB) |
| `loop_peak.inc` | ac | `meas_loop` | `pm_peak_db` (dB) |
| `tian.inc` | ac twice, see section 4 | `tian_v1`, `tian_i1`, `tian_v2`, `tian_i2` | `meas_loop` |
| `noise.inc` | noise from `f_low` to `f_high`, and ac with `bandwidth.inc` | variable `noise_plot`, `zt_ref`, `f_low` and `f_high`, band edges (Hz) | `noise_in` (A rms) |
| `gain_step.inc` | `bandwidth.inc` for two codes | `zt_db`, `step_prev_db` | `step_db` (dB) |
| `settle.inc` | tran | `meas_v`, `settle_from` (s), `settle_tol` (fraction) | `settle_time` (s) |
| `dnl.inc` | op for each of the 16 codes | `dac_i`, current of codes 0 to 15 (A) | `dnl_lsb`, 15 steps (LSB) |
| `headroom.inc` | op, then dc down the sink's drain voltage, see section 7 | `meas_sink_v` (V) and `meas_sink_i` (A) along the sweep, `meas_sink_op` (V) | `headroom` (V) |

The loop gain T is positive at DC, and the closed loop divides by 1 + T.

## 2. Measurements

The rules below hold in every file that takes the measurement. The rules of bandwidth and phase margin are those of `millrace/tia.py`.

| Quantity | Rule |
|---|---|
| Frequency grid | Rising, with steps of at most 0.1 decade |
| `zt_ref` | \|meas_zt\| at `f_zt`, interpolated log-log, with `f_zt` on the grid or between two points |
| `bw` | Lowest frequency above `f_zt` where the level is 3.0 dB below `zt_db`, interpolated in dB against log f from the previous point, or from `f_zt` itself |
| `pm` | Least of 180 deg plus the phase at each unity crossing, with the phase unwrapped from the grid start (`cph`) and interpolated at the crossing in log f |
| Loop phase at grid start | Within +-90 deg, else the loop is inverted or the grid starts above its poles |
| `pm_peak_db` | Peak of 20 log10 \|T\| over the grid |
| `noise_in` | `onoise_total` over the band of `f_low` to `f_high`, divided by `zt_ref` |
| `step_db` | `zt_db` - `step_prev_db` |
| Final value | `meas_v` at the last time point |
| `settle_time` | Time from `settle_from` to the last instant at which \|meas_v - final\| exceeds `settle_tol` times \|final\|, interpolated, or 0 if it never does |
| LSB | (`dac_i[15]` - `dac_i[0]`)/15, signed |
| `dnl_lsb[k]` | (`dac_i[k+1]` - `dac_i[k]`)/LSB - 1, for k = 0 to 14 |
| Sink slope | d ln I / d ln V of each sweep step, (V/I) dI/dV at the middle of the step |
| Knee | Highest voltage at which the sink slope reaches 0.5, interpolated linearly in the slope between the middles of two steps |
| `headroom` | `meas_sink_op` less the knee |

A margin below zero is read as it is, so a loop with -10 deg reads -10 and never 350. `phase_margin.inc` fails for a loop that never reaches unity or is still at or above unity at the grid end. The common-mode loop of the signal path may never reach unity, so its peak is taken with `loop_peak.inc`, which judges no level.

Note that a dec grid of the noise analysis stops at its last point below `f_high`, which lies up to one grid step short (199.5 MHz for 200 MHz at 10 or 100 points a decade). `noise.inc` adds the missing top of the band as the power law through the last two points of the spectrum, which is how ngspice integrates each step. The spectrum must start at `f_low` and end within one step of `f_high`, so the bench runs noise with `dec N $&f_low $&f_high`.

The signal has not settled if it is still outside the band in the last 10% of the window after `settle_from`, and `settle.inc` then fails.

## 3. Failures

A measurement that cannot be decided voids the run. The file prints a line that starts with its own name and gives the reason, and then refers to a vector that does not exist, so that ngspice reports an error such as `Error: RHS "bandwidth_not_measured" invalid`. No output of the file is left in the plot. ngspice goes on with the rest of the deck, but signoff voids every run with an ngspice error. Under `signoff sim`, a bench in which `bandwidth.inc` failed inside its loop over gain codes was reported with that error line and gave no figures. `millrace.spice.run` fails on the same line.

Each file fails with the vector below.

| File | Vector of the error |
|---|---|
| `bandwidth.inc` | `bandwidth_not_measured` |
| `phase_margin.inc` | `phase_margin_not_measured` |
| `loop_peak.inc` | `loop_peak_not_measured` |
| `tian.inc` | `tian_not_measured` |
| `noise.inc` | `noise_not_measured` |
| `gain_step.inc` | `gain_step_not_measured` |
| `settle.inc` | `settle_not_measured` |
| `dnl.inc` | `dnl_not_measured` |
| `headroom.inc` | `headroom_not_measured` |

ngspice takes the `else` branch of an `if` whose condition names a missing vector, so every check in these files is written as the condition that passes.

## 4. Double-injection probe

`tian.inc` computes the loop gain from Tian's double-injection probe. A zero-volt source breaks the loop between `loop_x` (its plus side) and `loop_y`, and a current source feeds `loop_x`. Either side may face the driver. A bench places the elements below and runs ac twice on the same grid, first with the voltage injection alone and then with the current injection alone.

```
vtian   loop_x   loop_y   dc 0 ac 1
itian   0        loop_x   dc 0 ac 0
```

A differential loop takes one probe on each side, and each side carries half of the injection with opposite signs.

```
vtianp  loop_xp  loop_yp  dc 0 ac 0.5
vtiann  loop_xn  loop_yn  dc 0 ac -0.5
itianp  0        loop_xp  dc 0 ac 0
itiann  0        loop_xn  dc 0 ac 0
```

The vectors kept from each run are given in the table below.

| Vector | Single-ended | Differential |
|---|---|---|
| `tian_v` | `v(loop_x)` | `v(loop_xp) - v(loop_xn)` |
| `tian_i` | `i(vtian)` | `i(vtianp) - i(vtiann)` |

The second run sets the voltage sources to 0 (`alter vtian acmag = 0`) and the current sources to 1, or to 0.5 and -0.5. The vectors of the first run are copied into the plot of the second by plot name.

```
ac dec 50 1k 100g
let tian_v1 = v(loop_x)
let tian_i1 = i(vtian)
set tian_first = $curplot
alter vtian acmag = 0
alter itian acmag = 1
ac dec 50 1k 100g
let tian_v1 = {$tian_first}.tian_v1
let tian_i1 = {$tian_first}.tian_i1
let tian_v2 = v(loop_x)
let tian_i2 = i(vtian)
.include $ROOT/benches/measure/tian.inc
.include $ROOT/benches/measure/phase_margin.inc
```

Seen from the probe, the rest of the circuit is a two-port with nodal admittances y11 (at `loop_x`), y12, y21 and y22. With S = y11 + y12 + y21 + y22, the two runs give the values below, per unit injection.

| Run | `tian_v` | `tian_i` |
|---|---|---|
| 1, voltage | v1 = (y12 + y22)/S | i1 = -(y11 y22 - y12 y21)/S |
| 2, current | v2 = 1/S | i2 = (y21 + y22)/S |

So K = 2 (i1 v2 - v1 i2) + v1 + i2 = (y12 + y21)/S, and

```
T = K/(1 - K) = (y12 + y21)/(y11 + y22)
```

T is the return ratio of the transmission across the break in both directions, and 1 + T = S/(y11 + y22) vanishes at the natural frequencies of the closed loop. In a loop with one controlled source and a break that passes signal one way only, T is the return ratio of that source, whatever the impedances on the two sides. The expression is symmetric in the two sides, which is why the probe may face either way.

## 5. Values kept across analyses

Each ac run makes a new plot, so `step_prev_db` is kept in the const plot, which ngspice searches when a vector is not in the current plot.

```
set step_plot = $curplot
setplot const
let step_prev_db = {$step_plot}.zt_db
setplot $step_plot
```

A noise run makes two plots, the spectrum and then the integrated noise, and leaves the second one current. The bench names it right after the run, and `noise.inc` finds the spectrum as the plot made just before it.

```
noise v(outp,outn) iin dec 100 $&f_low $&f_high
set noise_plot = $curplot
```

## 6. DAC linearity

`dnl.inc` takes the differential nonlinearity of the 4-bit gain DAC from its output current at every code. The LSB is the endpoint step, taken with its sign, so a DAC whose current falls as the code rises (I_bleed + (15 - k) I_unit) reads the same DNL as one whose current rises. A step of exactly one LSB reads 0, and a step that is 1.5 LSB or 0.5 LSB reads +0.5 or -0.5.

The bench steps the code inside one `.control` run with `op` for each code and collects the currents in `dac_i`, with the index equal to the code. Each op run makes a new plot, so `dac_i` is made while const is still the current plot, before the first analysis. ngspice finds it there from every later plot and writes each code into it. The bench then includes the file once.

```
let dac_i = vector(16)
let code  = 0
while code lt 16
  * DAC inputs set to code
  op
  let dac_i[code] = i(vsense)
  let code = code + 1
end
.include $ROOT/benches/measure/dnl.inc
```

The file prints the 15 steps itself, as `dnl_lsb = value` lines in the order of the codes, and leaves the 15-point vector `dnl_lsb` in the current plot. The bench must not print `dnl_lsb[k]` itself, because ngspice names such a line `dnl_lsb[k]` and not `dnl_lsb`. The digits follow the `numdgt` of the bench.

The file fails if `dac_i` is missing, does not hold exactly 16 values, holds a NaN or infinite value, or has the same current at codes 0 and 15. A NaN or infinite value is caught because it fails the test \|I\| < 1e300.

## 7. Sink headroom

`headroom.inc` gives how far a current sink's drain sits above the knee of its output curve, from the sink's node voltage and current alone, so that it reads the same on an extracted netlist as on the schematic. The slope d ln I / d ln V is 1 for a resistor and 0 for an ideal sink, and the knee is the highest drain voltage at which it reaches 0.5. A square-law nfet in triode (I proportional to 2 Vov V - V^2) reaches it at 2/3 of Vov, and a sink of i0 tanh(V/vk) at 1.089 vk. A sink whose operating point lies below its knee reads a negative headroom.

A 1% fall from the current at the operating point is not used as the knee, because it follows the channel-length modulation of the sink and not its saturation. On the `dac` bench's output nfet (4 um by 0.5 um, two fingers) it read 69 mV, 65 mV and 64 mV at tt, ss_hot and ff_cold in nominal runs on the schematic, and it stays above zero even for an operating point in triode.

The bench sweeps the sink's drain with dc from above the operating point to below the knee, and hands in the sweep and the operating point. In the `dac` bench, `vidac` lies between the DAC output and the replica, so the sweep keeps the DAC's gate drive and the run's mismatch sample.

```
op
let sink_op = v(idac)
set sink_plot = $curplot
dc vidac $&sweep_from $&sweep_to $&sweep_step
let meas_sink_v  = v(idac)
let meas_sink_i  = i(vidac)
let meas_sink_op = {$sink_plot}.sink_op
.include $ROOT/benches/measure/headroom.inc
```

The sweep voltage must fall at every step and end at zero or above, and the current must stay above zero. The file fails if an input is missing, `meas_sink_v` and `meas_sink_i` differ in length or hold fewer than three points, `meas_sink_op` lies outside the sweep, the sweep starts at or below the knee, or the slope never reaches 0.5 within the sweep.

## 8. Tests

`tests/test_measure.py` runs each file on small circuits of R, L, C and controlled sources with known answers, from the decks in `tests/cases/measure/`. Among them are single-pole and real-pole loops, a loop of -10 deg, loops drawn straight in log f, a loop broken by a large L and C, the probe against the loop gain computed from the circuit values, also across a break bridged so that signal crosses it both ways, a lone resistor for noise over two bands, a single pole read at two reference frequencies, a resistor ladder stepped both ways, RC and RLC steps, an ideal current DAC of unit sources, binary or thermometer coded, with mismatched units, and tanh, square-law, resistive and ideal sinks. Every failure message of every file is run at least once and must void the run.
