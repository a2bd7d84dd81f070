v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {settle: common-mode loop margins and start-up settling} 40 -1560 0 0 0.4 0.4 {}
T {The circuit of the settle sign-off bench: the core rebuilt from its cells with a probe in each
load gate line, and a second front end for the transients. Each run writes a row for each code
(0, 15) and loop (1 to 3): code, loop, margin (deg), start-up and kick settling (s), the same in every row.} 40 -1520 0 0 0.25 0.25 {}
T {Start-up: the supply and the bias current ramp up together in 1 us. At 4 us both inputs take an equal
20 uA pulse of 20 ns, a kick of about 0.27 V on the photodiode capacitance. xdact holds code 0.} 300 -180 0 0 0.25 0.25 {}
T {The instances are kept in the order of the sign-off bench. The solver's AC result for code 0 at ff_cold
depends on the order of the elements in the netlist (loop 3 margin 82.8 or 83.5 deg).} 300 50 0 0 0.25 0.25 {}
C {tia_stage1.sym} 500 -1300 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -1340 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 400 -1320 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 600 -1320 0 1 {name=l3 lab=o1p}
C {devices/lab_pin.sym} 600 -1340 0 1 {name=l4 lab=o1n}
C {devices/lab_pin.sym} 600 -1280 0 1 {name=l5 lab=cm1}
C {devices/lab_pin.sym} 400 -1280 0 0 {name=l6 lab=vl1}
C {devices/lab_pin.sym} 400 -1260 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 500 -1380 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 500 -1220 0 0 {name=l9 lab=0}
C {tia_stage2.sym} 900 -1300 0 0 {name=x2}
C {devices/lab_pin.sym} 800 -1340 0 0 {name=l16 lab=o1p}
C {devices/lab_pin.sym} 800 -1320 0 0 {name=l17 lab=o1n}
C {devices/lab_pin.sym} 1000 -1320 0 1 {name=l18 lab=o2p}
C {devices/lab_pin.sym} 1000 -1340 0 1 {name=l19 lab=o2n}
C {devices/lab_pin.sym} 1000 -1280 0 1 {name=l20 lab=cm2}
C {devices/lab_pin.sym} 800 -1280 0 0 {name=l21 lab=vl2}
C {devices/lab_pin.sym} 800 -1260 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 900 -1380 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 900 -1220 0 0 {name=l24 lab=0}
C {tia_stage3.sym} 1300 -1300 0 0 {name=x3}
C {devices/lab_pin.sym} 1200 -1340 0 0 {name=l31 lab=o2p}
C {devices/lab_pin.sym} 1200 -1320 0 0 {name=l32 lab=o2n}
C {devices/lab_pin.sym} 1400 -1320 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1400 -1340 0 1 {name=l34 lab=outn}
C {devices/lab_pin.sym} 1400 -1280 0 1 {name=l35 lab=cm3}
C {devices/lab_pin.sym} 1200 -1280 0 0 {name=l36 lab=vl3}
C {devices/lab_pin.sym} 1200 -1260 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 1300 -1380 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1300 -1220 0 0 {name=l39 lab=0}
C {tia_cmfb.sym} 500 -1000 0 0 {name=xc1}
C {devices/lab_pin.sym} 400 -1040 0 0 {name=l10 lab=cm1}
C {devices/lab_pin.sym} 400 -1020 0 0 {name=l11 lab=vref}
C {devices/lab_pin.sym} 600 -1040 0 1 {name=l12 lab=vl1a}
C {devices/lab_pin.sym} 400 -960 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 500 -1080 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 500 -920 0 0 {name=l15 lab=0}
C {tia_cmfb.sym} 900 -1000 0 0 {name=xc2}
C {devices/lab_pin.sym} 800 -1040 0 0 {name=l25 lab=cm2}
C {devices/lab_pin.sym} 800 -1020 0 0 {name=l26 lab=vref}
C {devices/lab_pin.sym} 1000 -1040 0 1 {name=l27 lab=vl2a}
C {devices/lab_pin.sym} 800 -960 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 900 -1080 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 900 -920 0 0 {name=l30 lab=0}
C {tia_cmfb.sym} 1300 -1000 0 0 {name=xc3}
C {devices/lab_pin.sym} 1200 -1040 0 0 {name=l40 lab=cm3}
C {devices/lab_pin.sym} 1200 -1020 0 0 {name=l41 lab=vref}
C {devices/lab_pin.sym} 1400 -1040 0 1 {name=l42 lab=vl3a}
C {devices/lab_pin.sym} 1200 -960 0 0 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 1300 -1080 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1300 -920 0 0 {name=l45 lab=0}
C {tia_bias.sym} 1700 -1300 0 0 {name=xb}
C {devices/lab_pin.sym} 1600 -1340 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 1600 -1320 0 0 {name=l47 lab=cm3}
C {devices/lab_pin.sym} 1800 -1320 0 1 {name=l48 lab=vref}
C {devices/lab_pin.sym} 1800 -1340 0 1 {name=l49 lab=vcm}
C {devices/lab_pin.sym} 1800 -1300 0 1 {name=l50 lab=ref_dac}
C {devices/lab_pin.sym} 1700 -1380 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1700 -1220 0 0 {name=l52 lab=0}
C {tia_feedback.sym} 1700 -1000 0 0 {name=xfb}
C {devices/lab_pin.sym} 1600 -1040 0 0 {name=l53 lab=inp}
C {devices/lab_pin.sym} 1600 -1020 0 0 {name=l54 lab=inn}
C {devices/lab_pin.sym} 1800 -1020 0 1 {name=l55 lab=outp}
C {devices/lab_pin.sym} 1800 -1040 0 1 {name=l56 lab=outn}
C {devices/lab_pin.sym} 1600 -980 0 0 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 1600 -960 0 0 {name=l58 lab=idac}
C {devices/lab_pin.sym} 1700 -920 0 0 {name=l59 lab=0}
C {input_dummy_cap.sym} 2100 -1300 0 0 {name=xdummy}
C {devices/lab_pin.sym} 2000 -1340 0 0 {name=l60 lab=inn}
C {devices/lab_pin.sym} 2100 -1220 0 0 {name=l61 lab=0}
C {devices/vsource.sym} 300 -700 0 0 {name=vtian1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 300 -730 0 0 {name=l70 lab=vl1a}
C {devices/lab_pin.sym} 300 -670 0 0 {name=l71 lab=vl1}
C {devices/vsource.sym} 500 -700 0 0 {name=vtian2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 500 -730 0 0 {name=l74 lab=vl2a}
C {devices/lab_pin.sym} 500 -670 0 0 {name=l75 lab=vl2}
C {devices/vsource.sym} 700 -700 0 0 {name=vtian3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 700 -730 0 0 {name=l78 lab=vl3a}
C {devices/lab_pin.sym} 700 -670 0 0 {name=l79 lab=vl3}
C {devices/isource.sym} 400 -700 0 0 {name=itian1 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 400 -730 0 0 {name=l72 lab=0}
C {devices/lab_pin.sym} 400 -670 0 0 {name=l73 lab=vl1a}
C {devices/isource.sym} 600 -700 0 0 {name=itian2 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l76 lab=0}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l77 lab=vl2a}
C {devices/isource.sym} 800 -700 0 0 {name=itian3 value="dc 0 ac 0"}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l80 lab=0}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l81 lab=vl3a}
C {devices/vsource.sym} 1000 -700 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l83 lab=0}
C {devices/isource.sym} 1100 -700 0 0 {name=iref value="\{ibias\}"}
C {devices/lab_pin.sym} 1100 -730 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1100 -670 0 0 {name=l85 lab=ibias}
C {devices/capa.sym} 1200 -700 0 0 {name=cloadp value="\{cload\}"}
C {devices/lab_pin.sym} 1200 -730 0 0 {name=l86 lab=outp}
C {devices/lab_pin.sym} 1200 -670 0 0 {name=l87 lab=0}
C {devices/capa.sym} 1300 -700 0 0 {name=cloadn value="\{cload\}"}
C {devices/lab_pin.sym} 1300 -730 0 0 {name=l88 lab=outn}
C {devices/lab_pin.sym} 1300 -670 0 0 {name=l89 lab=0}
C {devices/capa.sym} 1400 -700 0 0 {name=cpd value="\{cpd\}"}
C {devices/lab_pin.sym} 1400 -730 0 0 {name=l90 lab=inp}
C {devices/lab_pin.sym} 1400 -670 0 0 {name=l91 lab=0}
C {gain_dac.sym} 2100 -1000 0 0 {name=xdac}
C {devices/lab_pin.sym} 2000 -1040 0 0 {name=l62 lab=b0}
C {devices/lab_pin.sym} 2000 -1020 0 0 {name=l63 lab=b1}
C {devices/lab_pin.sym} 2000 -1000 0 0 {name=l64 lab=b2}
C {devices/lab_pin.sym} 2000 -980 0 0 {name=l65 lab=b3}
C {devices/lab_pin.sym} 2200 -1040 0 1 {name=l66 lab=ref_dac}
C {devices/lab_pin.sym} 2200 -1020 0 1 {name=l67 lab=idac}
C {devices/lab_pin.sym} 2100 -1080 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2100 -920 0 0 {name=l69 lab=0}
C {devices/vsource.sym} 1500 -700 0 0 {name=vb0 value="dc 0"}
C {devices/lab_pin.sym} 1500 -730 0 0 {name=l92 lab=b0}
C {devices/lab_pin.sym} 1500 -670 0 0 {name=l93 lab=0}
C {devices/vsource.sym} 1580 -700 0 0 {name=vb1 value="dc 0"}
C {devices/lab_pin.sym} 1580 -730 0 0 {name=l94 lab=b1}
C {devices/lab_pin.sym} 1580 -670 0 0 {name=l95 lab=0}
C {devices/vsource.sym} 1660 -700 0 0 {name=vb2 value="dc 0"}
C {devices/lab_pin.sym} 1660 -730 0 0 {name=l96 lab=b2}
C {devices/lab_pin.sym} 1660 -670 0 0 {name=l97 lab=0}
C {devices/vsource.sym} 1740 -700 0 0 {name=vb3 value="dc 0"}
C {devices/lab_pin.sym} 1740 -730 0 0 {name=l98 lab=b3}
C {devices/lab_pin.sym} 1740 -670 0 0 {name=l99 lab=0}
C {tia_core.sym} 500 -300 0 0 {name=xcoret}
C {devices/lab_pin.sym} 400 -340 0 0 {name=l100 lab=inpt}
C {devices/lab_pin.sym} 400 -320 0 0 {name=l101 lab=innt}
C {devices/lab_pin.sym} 600 -320 0 1 {name=l102 lab=outpt}
C {devices/lab_pin.sym} 600 -340 0 1 {name=l103 lab=outnt}
C {devices/lab_pin.sym} 600 -280 0 1 {name=l104 lab=vcmt}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l105 lab=ibiast}
C {devices/lab_pin.sym} 600 -260 0 1 {name=l106 lab=ref_dact}
C {devices/lab_pin.sym} 500 -380 0 0 {name=l107 lab=vddt}
C {devices/lab_pin.sym} 500 -220 0 0 {name=l108 lab=0}
C {tia_feedback.sym} 900 -300 0 0 {name=xfbt}
C {devices/lab_pin.sym} 800 -340 0 0 {name=l109 lab=inpt}
C {devices/lab_pin.sym} 800 -320 0 0 {name=l110 lab=innt}
C {devices/lab_pin.sym} 1000 -320 0 1 {name=l111 lab=outpt}
C {devices/lab_pin.sym} 1000 -340 0 1 {name=l112 lab=outnt}
C {devices/lab_pin.sym} 800 -280 0 0 {name=l113 lab=vcmt}
C {devices/lab_pin.sym} 800 -260 0 0 {name=l114 lab=idact}
C {devices/lab_pin.sym} 900 -220 0 0 {name=l115 lab=0}
C {input_dummy_cap.sym} 1300 -300 0 0 {name=xdummyt}
C {devices/lab_pin.sym} 1200 -340 0 0 {name=l116 lab=innt}
C {devices/lab_pin.sym} 1300 -220 0 0 {name=l117 lab=0}
C {devices/vsource.sym} 300 -50 0 0 {name=vddt value="pwl(0 0 1u \{vdd\})"}
C {devices/lab_pin.sym} 300 -80 0 0 {name=l126 lab=vddt}
C {devices/lab_pin.sym} 300 -20 0 0 {name=l127 lab=0}
C {devices/isource.sym} 400 -50 0 0 {name=ireft value="pwl(0 0 1u \{ibias\})"}
C {devices/lab_pin.sym} 400 -80 0 0 {name=l128 lab=vddt}
C {devices/lab_pin.sym} 400 -20 0 0 {name=l129 lab=ibiast}
C {devices/capa.sym} 500 -50 0 0 {name=cloadpt value="\{cload\}"}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l130 lab=outpt}
C {devices/lab_pin.sym} 500 -20 0 0 {name=l131 lab=0}
C {devices/capa.sym} 600 -50 0 0 {name=cloadnt value="\{cload\}"}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l132 lab=outnt}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l133 lab=0}
C {devices/capa.sym} 700 -50 0 0 {name=cpdt value="\{cpd\}"}
C {devices/lab_pin.sym} 700 -80 0 0 {name=l134 lab=inpt}
C {devices/lab_pin.sym} 700 -20 0 0 {name=l135 lab=0}
C {devices/isource.sym} 800 -50 0 0 {name=ikickp value="pulse(0 20u 4u 1n 1n 20n 1)"}
C {devices/lab_pin.sym} 800 -80 0 0 {name=l136 lab=0}
C {devices/lab_pin.sym} 800 -20 0 0 {name=l137 lab=inpt}
C {devices/isource.sym} 900 -50 0 0 {name=ikickn value="pulse(0 20u 4u 1n 1n 20n 1)"}
C {devices/lab_pin.sym} 900 -80 0 0 {name=l138 lab=0}
C {devices/lab_pin.sym} 900 -20 0 0 {name=l139 lab=innt}
C {gain_dac.sym} 1700 -300 0 0 {name=xdact}
C {devices/lab_pin.sym} 1600 -340 0 0 {name=l118 lab=0}
C {devices/lab_pin.sym} 1600 -320 0 0 {name=l119 lab=0}
C {devices/lab_pin.sym} 1600 -300 0 0 {name=l120 lab=0}
C {devices/lab_pin.sym} 1600 -280 0 0 {name=l121 lab=0}
C {devices/lab_pin.sym} 1800 -340 0 1 {name=l122 lab=ref_dact}
C {devices/lab_pin.sym} 1800 -320 0 1 {name=l123 lab=idact}
C {devices/lab_pin.sym} 1700 -380 0 0 {name=l124 lab=vddt}
C {devices/lab_pin.sym} 1700 -220 0 0 {name=l125 lab=0}
C {devices/code_shown.sym} 2500 -1560 0 0 {name=control only_toplevel=false value="
.include CACE\{root\}/build/datasheet/corners/CACE\{corner\}.spice
.include CACE\{root\}/build/datasheet/cells/CACE\{cells\}.spice
.include CACE\{DUT_path\}
.include CACE\{root\}/build/bench/params.spice
.option seed=CACE\{iterations\}
.options reltol=1e-5

.control
.include CACE\{root\}/build/bench/codes.inc
* made before the first analysis, so that they live in the constants plot
let cm_margin = vector(6)
let cm_found = vector(6) * 0
let cm_index = 0
let cm_pm_deg = 0
let startup_s = 0
let startup_found = 0
let kick_s = 0
let kick_found = 0
let level = @vdd[dc]

* common-mode loop of each stage, at the ends of the code range
foreach code 0 15
  alter vb0 dc = level * bit0_code[$code]
  alter vb1 dc = level * bit1_code[$code]
  alter vb2 dc = level * bit2_code[$code]
  alter vb3 dc = level * bit3_code[$code]
  foreach loop 1 2 3
    alter vtian\{$loop\} acmag = 1
    alter itian\{$loop\} acmag = 0
    ac dec 20 10k 50g
    let tian_v1 = v(vl\{$loop\}a)
    let tian_i1 = i(vtian\{$loop\})
    set tian_first = $curplot

    alter vtian\{$loop\} acmag = 0
    alter itian\{$loop\} acmag = 1
    ac dec 20 10k 50g
    let tian_v2 = v(vl\{$loop\}a)
    let tian_i2 = i(vtian\{$loop\})
    let tian_v1 = \{$tian_first\}.tian_v1
    let tian_i1 = \{$tian_first\}.tian_i1
    alter itian\{$loop\} acmag = 0
.include CACE\{root\}/benches/measure/tian.inc
.include CACE\{root\}/benches/measure/phase_margin.inc
    if length(pm) eq 1
      let cm_margin[cm_index] = pm
      let cm_found[cm_index] = 1
    end
    let cm_index = cm_index + 1
  end
end

* start-up from a supply ramp
tran 1n 4u
let meas_v      = (v(outpt) + v(outnt)) / 2
let settle_from = 0
let settle_tol  = 0.01
.include CACE\{root\}/benches/measure/settle.inc
if length(settle_time) eq 1
  let startup_s = settle_time
  let startup_found = 1
end

* common-mode kick at the inputs
tran 1n 6u
let meas_v      = (v(outpt) + v(outnt)) / 2
let settle_from = 4u
let settle_tol  = 0.01
.include CACE\{root\}/benches/measure/settle.inc
if length(settle_time) eq 1
  let kick_s = settle_time
  let kick_found = 1
end

* rows
* CACE reads past ngspice errors, so a figure that was not measured
* writes a word in its place and the row cannot be parsed.
let cm_index = 0
foreach code 0 15
  foreach loop 1 2 3
    let cm_pm_deg = cm_margin[cm_index]
    if cm_found[cm_index] and startup_found and kick_found
      echo $code $loop $&cm_pm_deg $&startup_s $&kick_s >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    else
      echo $code $loop margin_or_settling_not_measured >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
    let cm_index = cm_index + 1
  end
end
.endc
"}
