v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_core: three gain stages, common-mode amplifiers and bias} 160 -620 0 0 0.4 0.4 {}
C {tia_stage1.sym} 420 -400 0 0 {name=x1}
C {tia_cmfb.sym} 420 -160 0 0 {name=xc1}
C {tia_stage2.sym} 780 -400 0 0 {name=x2}
C {tia_cmfb.sym} 780 -160 0 0 {name=xc2}
C {tia_stage3.sym} 1140 -400 0 0 {name=x3}
C {tia_cmfb.sym} 1140 -160 0 0 {name=xc3}
C {tia_bias.sym} 420 80 0 0 {name=xb}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 520 -420 0 1 {name=l3 lab=o1p}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l4 lab=o1n}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l5 lab=cm1}
C {devices/lab_pin.sym} 320 -380 0 0 {name=l6 lab=vl1}
C {devices/lab_pin.sym} 320 -360 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 420 -320 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l10 lab=cm1}
C {devices/lab_pin.sym} 320 -180 0 0 {name=l11 lab=vref}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l12 lab=vl1}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 420 -240 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l16 lab=o1p}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l17 lab=o1n}
C {devices/lab_pin.sym} 880 -420 0 1 {name=l18 lab=o2p}
C {devices/lab_pin.sym} 880 -440 0 1 {name=l19 lab=o2n}
C {devices/lab_pin.sym} 880 -380 0 1 {name=l20 lab=cm2}
C {devices/lab_pin.sym} 680 -380 0 0 {name=l21 lab=vl2}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 780 -480 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 780 -320 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l25 lab=cm2}
C {devices/lab_pin.sym} 680 -180 0 0 {name=l26 lab=vref}
C {devices/lab_pin.sym} 880 -200 0 1 {name=l27 lab=vl2}
C {devices/lab_pin.sym} 680 -120 0 0 {name=l28 lab=ibias}
C {devices/lab_pin.sym} 780 -240 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 -80 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 1040 -440 0 0 {name=l31 lab=o2p}
C {devices/lab_pin.sym} 1040 -420 0 0 {name=l32 lab=o2n}
C {devices/lab_pin.sym} 1240 -420 0 1 {name=l33 lab=outp}
C {devices/lab_pin.sym} 1240 -440 0 1 {name=l34 lab=outn}
C {devices/lab_pin.sym} 1240 -380 0 1 {name=l35 lab=cm3}
C {devices/lab_pin.sym} 1040 -380 0 0 {name=l36 lab=vl3}
C {devices/lab_pin.sym} 1040 -360 0 0 {name=l37 lab=ibias}
C {devices/lab_pin.sym} 1140 -480 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1140 -320 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1040 -200 0 0 {name=l40 lab=cm3}
C {devices/lab_pin.sym} 1040 -180 0 0 {name=l41 lab=vref}
C {devices/lab_pin.sym} 1240 -200 0 1 {name=l42 lab=vl3}
C {devices/lab_pin.sym} 1040 -120 0 0 {name=l43 lab=ibias}
C {devices/lab_pin.sym} 1140 -240 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1140 -80 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 320 40 0 0 {name=l46 lab=ibias}
C {devices/lab_pin.sym} 520 40 0 1 {name=l47 lab=vcm}
C {devices/lab_pin.sym} 320 60 0 0 {name=l50 lab=cm3}
C {devices/lab_pin.sym} 520 60 0 1 {name=l51 lab=vref}
C {devices/lab_pin.sym} 520 80 0 1 {name=l52 lab=ref_dac}
C {devices/lab_pin.sym} 420 0 0 0 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 420 160 0 0 {name=l49 lab=vss}
C {devices/ipin.sym} 80 -580 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 80 -550 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 80 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 80 -490 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 80 -460 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} 80 -430 0 0 {name=p6 lab=ibias}
C {devices/opin.sym} 80 -340 0 0 {name=p9 lab=ref_dac}
C {devices/iopin.sym} 80 -400 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 80 -370 0 0 {name=p8 lab=vss}
