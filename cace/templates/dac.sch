v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: gain DAC current at every code, its DNL and the sink headroom} 40 -1160 0 0 0.4 0.4 {}
T {The circuit of the dac sign-off bench. vidac lies between the DAC output and the replica.
Each run writes a row a code: code, DAC current (A), DNL of the step from the code below (LSB,
0 at code 0) and the sink headroom at code 0 (V), the same in every row.} 40 -1120 0 0 0.25 0.25 {}
C {tia_core.sym} 500 -800 0 0 {name=xcore}
C {devices/lab_pin.sym} 400 -840 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 400 -820 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 600 -820 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 600 -840 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 600 -780 0 1 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 400 -780 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 600 -760 0 1 {name=l7 lab=ref_dac}
C {devices/lab_pin.sym} 500 -880 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 500 -720 0 0 {name=l9 lab=0}
C {tia_feedback.sym} 900 -800 0 0 {name=xfb}
C {devices/lab_pin.sym} 800 -840 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 1000 -820 0 1 {name=l12 lab=outp}
C {devices/lab_pin.sym} 1000 -840 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 800 -780 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l15 lab=idacr}
C {devices/lab_pin.sym} 900 -720 0 0 {name=l16 lab=0}
C {input_dummy_cap.sym} 1300 -800 0 0 {name=xdummy}
C {devices/lab_pin.sym} 1200 -840 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 1300 -720 0 0 {name=l18 lab=0}
C {gain_dac.sym} 1700 -800 0 0 {name=xdac}
C {devices/lab_pin.sym} 1600 -840 0 0 {name=l19 lab=b0}
C {devices/lab_pin.sym} 1600 -820 0 0 {name=l20 lab=b1}
C {devices/lab_pin.sym} 1600 -800 0 0 {name=l21 lab=b2}
C {devices/lab_pin.sym} 1600 -780 0 0 {name=l22 lab=b3}
C {devices/lab_pin.sym} 1800 -840 0 1 {name=l23 lab=ref_dac}
C {devices/lab_pin.sym} 1800 -820 0 1 {name=l24 lab=idac}
C {devices/lab_pin.sym} 1700 -880 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1700 -720 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 100 -500 0 0 {name=vidac value="dc 0"}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l27 lab=idacr}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l28 lab=idac}
C {devices/vsource.sym} 300 -500 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l30 lab=0}
C {devices/isource.sym} 400 -500 0 0 {name=iref value="\{ibias\}"}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l32 lab=ibias}
C {devices/capa.sym} 500 -500 0 0 {name=cloadp value="\{cload\}"}
C {devices/lab_pin.sym} 500 -530 0 0 {name=l33 lab=outp}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l34 lab=0}
C {devices/capa.sym} 600 -500 0 0 {name=cloadn value="\{cload\}"}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l35 lab=outn}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l36 lab=0}
C {devices/capa.sym} 700 -500 0 0 {name=cpd value="\{cpd\}"}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l37 lab=inp}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l38 lab=0}
C {devices/vsource.sym} 900 -500 0 0 {name=vb0 value="dc 0"}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l39 lab=b0}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l40 lab=0}
C {devices/vsource.sym} 980 -500 0 0 {name=vb1 value="dc 0"}
C {devices/lab_pin.sym} 980 -530 0 0 {name=l41 lab=b1}
C {devices/lab_pin.sym} 980 -470 0 0 {name=l42 lab=0}
C {devices/vsource.sym} 1060 -500 0 0 {name=vb2 value="dc 0"}
C {devices/lab_pin.sym} 1060 -530 0 0 {name=l43 lab=b2}
C {devices/lab_pin.sym} 1060 -470 0 0 {name=l44 lab=0}
C {devices/vsource.sym} 1140 -500 0 0 {name=vb3 value="dc 0"}
C {devices/lab_pin.sym} 1140 -530 0 0 {name=l45 lab=b3}
C {devices/lab_pin.sym} 1140 -470 0 0 {name=l46 lab=0}
C {devices/code_shown.sym} 2000 -1160 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/build/datasheet/corners/CACE\{corner\}.spice
.include CACE\{root\}/build/datasheet/cells/CACE\{cells\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/bench/params.spice
.option seed=CACE\{iterations\}
.options reltol=1e-5

.control
.include CACE\{root\}/build/bench/codes.inc
* made before the first analysis, so that they live in the constants plot
let dac_i = vector(16)
let dac_i_a = 0
let step_lsb = vector(15)
let step_found = 0
let step_row = 0
let sink_headroom = 0
let sink_found = 0
let level = @vdd[dc]

let code = 0
while code < 16
  alter vb0 dc = level * bit0_code[code]
  alter vb1 dc = level * bit1_code[code]
  alter vb2 dc = level * bit2_code[code]
  alter vb3 dc = level * bit3_code[code]
  op
  let dac_i[code] = i(vidac)
  let code = code + 1
end

.include CACE\{root\}/benches/measure/dnl.inc
if length(dnl_lsb) eq 15
  let step_lsb = dnl_lsb
  let step_found = 1
end

* sink headroom at code 0
alter vb0 dc = level * bit0_code[0]
alter vb1 dc = level * bit1_code[0]
alter vb2 dc = level * bit2_code[0]
alter vb3 dc = level * bit3_code[0]
op
let sink_op = v(idac)
set sink_plot = $curplot

* from idac at vdd to a few mV above vss, past the knee
let sweep_from = sink_op - level
let sweep_to   = sink_op + level / 10
let sweep_step = (sweep_to - sweep_from) / 400
dc vidac $&sweep_from $&sweep_to $&sweep_step
let meas_sink_v  = v(idac)
let meas_sink_i  = i(vidac)
let meas_sink_op = \{$sink_plot\}.sink_op
.include CACE\{root\}/benches/measure/headroom.inc
if length(headroom) eq 1
  let sink_headroom = headroom
  let sink_found = 1
end

* rows
* CACE reads past ngspice errors, so a figure that was not measured
* writes a word in its place and the row cannot be parsed.
let code = 0
while code < 16
  let dac_i_a = dac_i[code]
  let step_row = 0
  if code gt 0
    let step_row = step_lsb[code - 1]
  end
  if step_found and sink_found
    echo $&code $&dac_i_a $&step_row $&sink_headroom >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  else
    echo $&code $&dac_i_a dnl_or_headroom_not_measured >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
  let code = code + 1
end
.endc
"}
