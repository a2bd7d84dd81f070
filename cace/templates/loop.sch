v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {loop: differential loop phase margin at every code} 40 -1160 0 0 0.4 0.4 {}
T {The circuit of the loop sign-off bench, with the core gates opened by the double-injection probe.
Each run steps the 16 codes, without and with the mean photocurrent,
and writes a row a code: mean, code, phase margin (deg). The bench's common-mode loop
of the signal path has no row and is left out.} 40 -1120 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 800 -840 0 0 {name=l10 lab=inpf}
C {devices/lab_pin.sym} 800 -820 0 0 {name=l11 lab=innf}
C {devices/lab_pin.sym} 1000 -820 0 1 {name=l12 lab=outp}
C {devices/lab_pin.sym} 1000 -840 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 800 -780 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 800 -760 0 0 {name=l15 lab=idac}
C {devices/lab_pin.sym} 900 -720 0 0 {name=l16 lab=0}
C {input_dummy_cap.sym} 1300 -800 0 0 {name=xdummy}
C {devices/lab_pin.sym} 1200 -840 0 0 {name=l17 lab=innf}
C {devices/lab_pin.sym} 1300 -720 0 0 {name=l18 lab=0}
C {devices/vsource.sym} 100 -500 0 0 {name=vtianp value="dc 0 ac 0.5"}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l27 lab=inpf}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l28 lab=inp}
C {devices/vsource.sym} 200 -500 0 0 {name=vtiann value="dc 0 ac -0.5"}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l29 lab=innf}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l30 lab=inn}
C {devices/isource.sym} 300 -500 0 0 {name=itianp value="dc 0 ac 0"}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l31 lab=0}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l32 lab=inpf}
C {devices/isource.sym} 400 -500 0 0 {name=itiann value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l33 lab=0}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l34 lab=innf}
C {devices/vsource.sym} 600 -500 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l36 lab=0}
C {devices/isource.sym} 700 -500 0 0 {name=iref value="\{ibias\}"}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l38 lab=ibias}
C {devices/capa.sym} 800 -500 0 0 {name=cloadp value="\{cload\}"}
C {devices/lab_pin.sym} 800 -530 0 0 {name=l39 lab=outp}
C {devices/lab_pin.sym} 800 -470 0 0 {name=l40 lab=0}
C {devices/capa.sym} 900 -500 0 0 {name=cloadn value="\{cload\}"}
C {devices/lab_pin.sym} 900 -530 0 0 {name=l41 lab=outn}
C {devices/lab_pin.sym} 900 -470 0 0 {name=l42 lab=0}
C {devices/capa.sym} 1000 -500 0 0 {name=cpd value="\{cpd\}"}
C {devices/lab_pin.sym} 1000 -530 0 0 {name=l43 lab=inpf}
C {devices/lab_pin.sym} 1000 -470 0 0 {name=l44 lab=0}
C {devices/isource.sym} 1100 -500 0 0 {name=ipd value="dc 0"}
C {devices/lab_pin.sym} 1100 -530 0 0 {name=l45 lab=inpf}
C {devices/lab_pin.sym} 1100 -470 0 0 {name=l46 lab=0}
C {gain_dac.sym} 1700 -800 0 0 {name=xdac}
C {devices/lab_pin.sym} 1600 -840 0 0 {name=l19 lab=b0}
C {devices/lab_pin.sym} 1600 -820 0 0 {name=l20 lab=b1}
C {devices/lab_pin.sym} 1600 -800 0 0 {name=l21 lab=b2}
C {devices/lab_pin.sym} 1600 -780 0 0 {name=l22 lab=b3}
C {devices/lab_pin.sym} 1800 -840 0 1 {name=l23 lab=ref_dac}
C {devices/lab_pin.sym} 1800 -820 0 1 {name=l24 lab=idac}
C {devices/lab_pin.sym} 1700 -880 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1700 -720 0 0 {name=l26 lab=0}
C {devices/vsource.sym} 1300 -500 0 0 {name=vb0 value="dc 0"}
C {devices/lab_pin.sym} 1300 -530 0 0 {name=l47 lab=b0}
C {devices/lab_pin.sym} 1300 -470 0 0 {name=l48 lab=0}
C {devices/vsource.sym} 1380 -500 0 0 {name=vb1 value="dc 0"}
C {devices/lab_pin.sym} 1380 -530 0 0 {name=l49 lab=b1}
C {devices/lab_pin.sym} 1380 -470 0 0 {name=l50 lab=0}
C {devices/vsource.sym} 1460 -500 0 0 {name=vb2 value="dc 0"}
C {devices/lab_pin.sym} 1460 -530 0 0 {name=l51 lab=b2}
C {devices/lab_pin.sym} 1460 -470 0 0 {name=l52 lab=0}
C {devices/vsource.sym} 1540 -500 0 0 {name=vb3 value="dc 0"}
C {devices/lab_pin.sym} 1540 -530 0 0 {name=l53 lab=b3}
C {devices/lab_pin.sym} 1540 -470 0 0 {name=l54 lab=0}
C {devices/code_shown.sym} 2000 -1160 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/build/datasheet/corners/CACE\{corner\}.spice
.include CACE\{root\}/build/datasheet/cells/CACE\{cells\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/bench/params.spice
.option seed=CACE\{iterations\}
.options reltol=1e-5

.control
.include CACE\{root\}/build/bench/codes.inc
* made before the first analysis, so that it lives in the constants plot
let pm_deg = 0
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

    * differential voltage injection
    alter vtianp acmag = 0.5
    alter vtiann acmag = -0.5
    alter itianp acmag = 0
    alter itiann acmag = 0
    ac dec 20 100k 50g
    let tian_v1 = v(inpf) - v(innf)
    let tian_i1 = i(vtianp) - i(vtiann)
    set tian_first = $curplot

    * differential current injection
    alter vtianp acmag = 0
    alter vtiann acmag = 0
    alter itianp acmag = 0.5
    alter itiann acmag = -0.5
    ac dec 20 100k 50g
    let tian_v2 = v(inpf) - v(innf)
    let tian_i2 = i(vtianp) - i(vtiann)
    let tian_v1 = \{$tian_first\}.tian_v1
    let tian_i1 = \{$tian_first\}.tian_i1
.include CACE\{root\}/benches/measure/tian.inc
.include CACE\{root\}/benches/measure/phase_margin.inc

    * CACE reads past ngspice errors, so a margin that was not measured
    * writes a word in its place and the row cannot be parsed.
    if length(pm) eq 1
      let pm_deg = pm
      echo $mean $&code $&pm_deg >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    else
      echo $mean $&code phase_margin_not_measured >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
    let code = code + 1
  end
end
.endc
"}
