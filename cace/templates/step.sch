v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {step: differential output step response at codes 0 and 15} 40 -760 0 0 0.4 0.4 {}
T {The circuit of the frontend sign-off bench. The photocurrent steps from 0 to 1 uA at 2 ns (10 ps rise) and is held,
and each run takes the transient to 12 ns at codes 0 and 15, writing a row a time point: code, time (s), vout (V),
with vout = v(outp) - v(outn).} 40 -720 0 0 0.25 0.25 {}
C {rx_frontend.sym} 560 -400 0 0 {name=xfe}
C {devices/lab_pin.sym} 460 -440 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 460 -420 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 660 -420 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 660 -440 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 460 -380 0 0 {name=l6 lab=b0}
C {devices/lab_pin.sym} 460 -360 0 0 {name=l7 lab=b1}
C {devices/lab_pin.sym} 460 -340 0 0 {name=l8 lab=b2}
C {devices/lab_pin.sym} 460 -320 0 0 {name=l9 lab=b3}
C {devices/lab_pin.sym} 560 -480 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 560 -280 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 100 -400 0 0 {name=vdd value="dc \{vdd\}"}
C {devices/lab_pin.sym} 100 -430 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 100 -370 0 0 {name=l13 lab=0}
C {devices/isource.sym} 200 -400 0 0 {name=iref value="\{ibias\}"}
C {devices/lab_pin.sym} 200 -430 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 200 -370 0 0 {name=l15 lab=ibias}
C {devices/capa.sym} 760 -400 0 0 {name=cloadp value="\{cload\}"}
C {devices/lab_pin.sym} 760 -430 0 0 {name=l16 lab=outp}
C {devices/lab_pin.sym} 760 -370 0 0 {name=l17 lab=0}
C {devices/capa.sym} 860 -400 0 0 {name=cloadn value="\{cload\}"}
C {devices/lab_pin.sym} 860 -430 0 0 {name=l18 lab=outn}
C {devices/lab_pin.sym} 860 -370 0 0 {name=l19 lab=0}
C {devices/capa.sym} 300 -200 0 0 {name=cpd value="\{cpd\}"}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l20 lab=inp}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l21 lab=0}
C {devices/isource.sym} 400 -200 0 0 {name=ipd value="dc 0 pulse(0 1u 2n 10p 10p 1 2)"}
C {devices/lab_pin.sym} 400 -230 0 0 {name=l22 lab=inp}
C {devices/lab_pin.sym} 400 -170 0 0 {name=l23 lab=0}
C {devices/vsource.sym} 500 -200 0 0 {name=vb0 value="dc 0"}
C {devices/lab_pin.sym} 500 -230 0 0 {name=l24 lab=b0}
C {devices/lab_pin.sym} 500 -170 0 0 {name=l25 lab=0}
C {devices/vsource.sym} 580 -200 0 0 {name=vb1 value="dc 0"}
C {devices/lab_pin.sym} 580 -230 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 580 -170 0 0 {name=l27 lab=0}
C {devices/vsource.sym} 660 -200 0 0 {name=vb2 value="dc 0"}
C {devices/lab_pin.sym} 660 -230 0 0 {name=l28 lab=b2}
C {devices/lab_pin.sym} 660 -170 0 0 {name=l29 lab=0}
C {devices/vsource.sym} 740 -200 0 0 {name=vb3 value="dc 0"}
C {devices/lab_pin.sym} 740 -230 0 0 {name=l30 lab=b3}
C {devices/lab_pin.sym} 740 -170 0 0 {name=l31 lab=0}
C {devices/code_shown.sym} 1000 -740 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/build/datasheet/corners/CACE\{corner\}.spice
.include CACE\{root\}/build/datasheet/cells/CACE\{cells\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/bench/params.spice
.option seed=CACE\{iterations\}
.options reltol=1e-5

.control
.include CACE\{root\}/build/bench/codes.inc

* made before the first analysis, so that they live in the constants plot
* and survive the plots of both transients
let code = 0
let wave_t = 0
let wave_v = 0
let row = 0
let row_t = 0
let row_v = 0
let step_failed = 0
let level = @vdd[dc]

foreach step_code 0 15
  let code = $step_code
  alter vb0 dc = level * bit0_code[code]
  alter vb1 dc = level * bit1_code[code]
  alter vb2 dc = level * bit2_code[code]
  alter vb3 dc = level * bit3_code[code]

  * Old plots are dropped and the waveform cleared, so that a transient which
  * fails leaves a single point and not the waveform of the last code.
  let wave_t = 0
  let wave_v = 0
  destroy all

  * The internal step is held to the 5 ps of the rows, and linearize puts
  * every row on that grid.
  tran 5p 12n 0 5p
  linearize v(outp) v(outn)
  let wave_t = time
  let wave_v = v(outp) - v(outn)

  * one row a time point
  if (length(wave_t) gt 1) and (length(wave_v) eq length(wave_t))
    let row = 0
    while row < length(wave_t)
      let row_t = wave_t[row]
      let row_v = wave_v[row]
      echo $&code $&row_t $&row_v >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
      let row = row + 1
    end
  else
    echo step: the transient of code $&code failed so no rows are written
    let step_failed = 1
  end
end

* A failed code refers to a missing vector, so that ngspice reports an error.
if step_failed
  let step_failed = step_not_measured
end
.endc
"}
