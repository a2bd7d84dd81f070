v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx_frontend: TIA core, feedback legs, dummy input capacitor and gain DAC} 160 -620 0 0 0.4 0.4 {}
C {tia_core.sym} 700 -400 0 0 {name=xcore}
C {devices/lab_pin.sym} 600 -440 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 800 -420 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 800 -440 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 800 -380 0 1 {name=l5 lab=vcm}
C {devices/lab_pin.sym} 600 -380 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 800 -360 0 1 {name=l7 lab=ref_dac}
C {devices/lab_pin.sym} 700 -480 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 700 -320 0 0 {name=l9 lab=vss}
C {tia_feedback.sym} 1100 -400 0 0 {name=xfb}
C {devices/lab_pin.sym} 1000 -440 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 1000 -420 0 0 {name=l11 lab=inn}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=l12 lab=outp}
C {devices/lab_pin.sym} 1200 -440 0 1 {name=l13 lab=outn}
C {devices/lab_pin.sym} 1000 -380 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} 1000 -360 0 0 {name=l15 lab=idac}
C {devices/lab_pin.sym} 1100 -320 0 0 {name=l16 lab=vss}
C {input_dummy_cap.sym} 700 -150 0 0 {name=xdummy}
C {devices/lab_pin.sym} 600 -190 0 0 {name=l17 lab=inn}
C {devices/lab_pin.sym} 700 -70 0 0 {name=l18 lab=vss}
C {gain_dac.sym} 1100 -150 0 0 {name=xdac}
C {devices/lab_pin.sym} 1000 -190 0 0 {name=l19 lab=b0}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l20 lab=b1}
C {devices/lab_pin.sym} 1000 -150 0 0 {name=l21 lab=b2}
C {devices/lab_pin.sym} 1000 -130 0 0 {name=l22 lab=b3}
C {devices/lab_pin.sym} 1200 -190 0 1 {name=l23 lab=ref_dac}
C {devices/lab_pin.sym} 1200 -170 0 1 {name=l24 lab=idac}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1100 -70 0 0 {name=l26 lab=vss}
C {devices/iopin.sym} 80 -580 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 80 -550 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 80 -520 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 80 -490 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 80 -460 0 0 {name=p5 lab=b0}
C {devices/ipin.sym} 80 -430 0 0 {name=p6 lab=b1}
C {devices/ipin.sym} 80 -400 0 0 {name=p7 lab=b2}
C {devices/ipin.sym} 80 -370 0 0 {name=p8 lab=b3}
C {devices/ipin.sym} 80 -340 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} 80 -310 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 80 -280 0 0 {name=p11 lab=vss}
