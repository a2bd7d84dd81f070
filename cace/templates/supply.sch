v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supply: supply current against temperature and supply} 40 -760 0 0 0.4 0.4 {}
T {The circuit of the frontend sign-off bench at the typical process. Each run steps the temperature (-40, 27, 85 C)
and the supply (1.62, 1.8, 1.98 V) at codes 0 and 15, with the bits at the supply, and writes a row an operating
point: code, temperature (C), vdd (V), supply current of the front end and its bias reference (A).} 40 -720 0 0 0.25 0.25 {}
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
C {devices/isource.sym} 400 -200 0 0 {name=ipd value="dc 0 ac 1"}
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
let code = 0
let temperature = 0
let vdd_v = 0
let idd_a = 0
let row = 0
let points = 0
let row_code = vector(18)
let row_temperature = vector(18)
let row_vdd = vector(18)
let row_idd = vector(18)

foreach temp_c -40 27 85
  foreach supply_v 1.62 1.8 1.98
    alter vdd dc = $supply_v
    foreach supply_code 0 15
      let code = $supply_code
      let vdd_v = $supply_v
      alter vb0 dc = vdd_v * bit0_code[code]
      alter vb1 dc = vdd_v * bit1_code[code]
      alter vb2 dc = vdd_v * bit2_code[code]
      alter vb3 dc = vdd_v * bit3_code[code]

      * The corner's .temp holds until an option replaces it. Old plots are
      * dropped, so that an op which fails leaves no supply current behind.
      option temp = $temp_c
      destroy all
      op
      let row_code[row] = code
      let row_temperature[row] = $temp_c
      let row_vdd[row] = vdd_v
      if abs(i(vdd)) lt 1e300
        let row_idd[row] = -i(vdd)
        let points = points + 1
      else
        echo supply: no operating point at code $&code and $temp_c C and $supply_v V
      end
      let row = row + 1
    end
  end
end

* The rows are written only when every point has run, so that a failed
* point leaves no result file and the parameter fails.
if points eq 18
  let row = 0
  while row < 18
    let code = row_code[row]
    let temperature = row_temperature[row]
    let vdd_v = row_vdd[row]
    let idd_a = row_idd[row]
    echo $&code $&temperature $&vdd_v $&idd_a >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    let row = row + 1
  end
else
  echo supply: only $&points of 18 operating points ran so no rows are written
  let points = supply_not_measured
end
.endc
"}
