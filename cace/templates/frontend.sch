v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {frontend: transimpedance, bandwidth, noise, supply current and gain steps at every code} 40 -760 0 0 0.4 0.4 {}
T {The circuit of the frontend sign-off bench. Each run steps the 16 codes, without and with the mean photocurrent,
and writes a row a code: mean, code, zt (dBOhm), bandwidth (Hz), input noise (A), supply current (A), gain step (dB).} 40 -720 0 0 0.25 0.25 {}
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
.include CACE\{root\}/build/bench/frequencies.inc
* made before the first analysis, so that they live in the constants plot
* and the row's figures survive the plots of later analyses
let step_prev_db = 0
let idd_a = 0
let zt_dbohm = 0
let bw_hz = 0
let gain_step_db = 0
let noise_a = 0
let level = @vdd[dc]
foreach mean 0 1
  let code = 0
  while code < 16
    alter vb0 dc = level * bit0_code[code]
    alter vb1 dc = level * bit1_code[code]
    alter vb2 dc = level * bit2_code[code]
    alter vb3 dc = level * bit3_code[code]
    if $mean eq 1
      alter ipd dc = ipd_code[code]
    else
      alter ipd dc = 0
    end
    op
    let idd_a = -i(vdd)
    ac dec 20 100k 20g
    set frontend_ac = $curplot
    let meas_zt = v(outp) - v(outn)
.include CACE\{root\}/benches/measure/bandwidth.inc
    let zt_dbohm = zt_db
    let bw_hz = bw
    let gain_step_db = 0
    if code gt 0
.include CACE\{root\}/benches/measure/gain_step.inc
      let gain_step_db = step_db
    end
    let step_prev_db = zt_db
    noise v(outp, outn) ipd dec 20 $&f_low $&f_high
    set noise_plot = $curplot
    setplot $frontend_ac
.include CACE\{root\}/benches/measure/noise.inc
    let noise_a = noise_in
    echo $mean $&code $&zt_dbohm $&bw_hz $&noise_a $&idd_a $&gain_step_db >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    let code = code + 1
  end
end
.endc
"}
