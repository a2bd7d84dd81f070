v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage: first stage gain and supply current at codes 0 and 15} 40 -1560 0 0 0.4 0.4 {}
T {The core wired as in the settle bench, without probes. The first stage takes its supply through
the ammeter vidd1, and ipd drives inp as in the frontend bench. Each run writes a row a code:
code, gain (v(o1p) - v(o1n))/(v(inp) - v(inn)) at f_zt (dB), first stage supply current (A).} 40 -1520 0 0 0.25 0.25 {}
C {tia_stage1.sym} 500 -1300 0 0 {name=x1}
C {devices/lab_pin.sym} 400 -1340 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 400 -1320 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 600 -1320 0 1 {name=l3 lab=o1p}
C {devices/lab_pin.sym} 600 -1340 0 1 {name=l4 lab=o1n}
C {devices/lab_pin.sym} 600 -1280 0 1 {name=l5 lab=cm1}
C {devices/lab_pin.sym} 400 -1280 0 0 {name=l6 lab=vl1}
C {devices/lab_pin.sym} 400 -1260 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 500 -1380 0 0 {name=l8 lab=vdd1}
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
C {devices/lab_pin.sym} 600 -1040 0 1 {name=l12 lab=vl1}
C {devices/lab_pin.sym} 400 -960 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 500 -1080 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 500 -920 0 0 {name=l15 lab=0}
C {tia_cmfb.sym} 900 -1000 0 0 {name=xc2}
C {devices/lab_pin.sym} 800 -1040 0 0 {name=l25 lab=cm2}
C {devices/lab_pin.sym} 800 -1020 0 0 {name=l26 lab=vref}
C {devices/lab_pin.sym} 1000 -1040 0 1 {name=l27 lab=vl2}
C {devices/lab_pin.sym} 800 -960 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 900 -1080 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 900 -920 0 0 {name=l30 lab=0}
C {tia_cmfb.sym} 1300 -1000 0 0 {name=xc3}
C {devices/lab_pin.sym} 1200 -1040 0 0 {name=l40 lab=cm3}
C {devices/lab_pin.sym} 1200 -1020 0 0 {name=l41 lab=vref}
C {devices/lab_pin.sym} 1400 -1040 0 1 {name=l42 lab=vl3}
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
C {devices/vsource.sym} 300 -700 0 0 {name=vidd1 value="dc 0"}
C {devices/lab_pin.sym} 300 -730 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 300 -670 0 0 {name=l71 lab=vdd1}
C {devices/vsource.sym} 500 -700 0 0 {name=vdd value="\{vdd\}"}
C {devices/lab_pin.sym} 500 -730 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 500 -670 0 0 {name=l73 lab=0}
C {devices/isource.sym} 600 -700 0 0 {name=iref value="\{ibias\}"}
C {devices/lab_pin.sym} 600 -730 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 600 -670 0 0 {name=l75 lab=ibias}
C {devices/capa.sym} 700 -700 0 0 {name=cloadp value="\{cload\}"}
C {devices/lab_pin.sym} 700 -730 0 0 {name=l76 lab=outp}
C {devices/lab_pin.sym} 700 -670 0 0 {name=l77 lab=0}
C {devices/capa.sym} 800 -700 0 0 {name=cloadn value="\{cload\}"}
C {devices/lab_pin.sym} 800 -730 0 0 {name=l78 lab=outn}
C {devices/lab_pin.sym} 800 -670 0 0 {name=l79 lab=0}
C {devices/capa.sym} 900 -700 0 0 {name=cpd value="\{cpd\}"}
C {devices/lab_pin.sym} 900 -730 0 0 {name=l80 lab=inp}
C {devices/lab_pin.sym} 900 -670 0 0 {name=l81 lab=0}
C {devices/isource.sym} 1000 -700 0 0 {name=ipd value="dc 0 ac 1"}
C {devices/lab_pin.sym} 1000 -730 0 0 {name=l82 lab=inp}
C {devices/lab_pin.sym} 1000 -670 0 0 {name=l83 lab=0}
C {gain_dac.sym} 2100 -1000 0 0 {name=xdac}
C {devices/lab_pin.sym} 2000 -1040 0 0 {name=l62 lab=b0}
C {devices/lab_pin.sym} 2000 -1020 0 0 {name=l63 lab=b1}
C {devices/lab_pin.sym} 2000 -1000 0 0 {name=l64 lab=b2}
C {devices/lab_pin.sym} 2000 -980 0 0 {name=l65 lab=b3}
C {devices/lab_pin.sym} 2200 -1040 0 1 {name=l66 lab=ref_dac}
C {devices/lab_pin.sym} 2200 -1020 0 1 {name=l67 lab=idac}
C {devices/lab_pin.sym} 2100 -1080 0 0 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2100 -920 0 0 {name=l69 lab=0}
C {devices/vsource.sym} 1200 -700 0 0 {name=vb0 value="dc 0"}
C {devices/lab_pin.sym} 1200 -730 0 0 {name=l84 lab=b0}
C {devices/lab_pin.sym} 1200 -670 0 0 {name=l85 lab=0}
C {devices/vsource.sym} 1280 -700 0 0 {name=vb1 value="dc 0"}
C {devices/lab_pin.sym} 1280 -730 0 0 {name=l86 lab=b1}
C {devices/lab_pin.sym} 1280 -670 0 0 {name=l87 lab=0}
C {devices/vsource.sym} 1360 -700 0 0 {name=vb2 value="dc 0"}
C {devices/lab_pin.sym} 1360 -730 0 0 {name=l88 lab=b2}
C {devices/lab_pin.sym} 1360 -670 0 0 {name=l89 lab=0}
C {devices/vsource.sym} 1440 -700 0 0 {name=vb3 value="dc 0"}
C {devices/lab_pin.sym} 1440 -730 0 0 {name=l90 lab=b3}
C {devices/lab_pin.sym} 1440 -670 0 0 {name=l91 lab=0}
C {devices/code_shown.sym} 2500 -1560 0 0 {name=control only_toplevel=false value="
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
let gain_db = 0
let gain_band_db = 0
let idd_a = 0
let level = @vdd[dc]

* near the closed-loop bandwidth of code 15, where the stage's wiring shows
let f_band = 500e6

foreach code 0 15
  alter vb0 dc = level * bit0_code[$code]
  alter vb1 dc = level * bit1_code[$code]
  alter vb2 dc = level * bit2_code[$code]
  alter vb3 dc = level * bit3_code[$code]
  op
  let idd_a = i(vidd1)

  * one point at f_zt and one at f_band
  ac lin 1 $&f_zt $&f_zt
  if length(frequency) eq 1
    let gain_db = db((v(o1p) - v(o1n)) / (v(inp) - v(inn)))
    ac lin 1 $&f_band $&f_band
    if length(frequency) eq 1
      let gain_band_db = db((v(o1p) - v(o1n)) / (v(inp) - v(inn)))
      echo $code $&gain_db $&gain_band_db $&idd_a >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    else
      echo $code stage_gain_not_measured >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
    end
  else
    echo $code stage_gain_not_measured >> CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
  end
end
.endc
"}
