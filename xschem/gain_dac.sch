v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {gain_dac: binary-weighted pfet units steered by pfet switches into the idac mirror or to vss} 160 -620 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -440 0 0 {name=M1
L=4
W=9.24
nf=22
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -470 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l2 lab=ref_dac}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l3 lab=ref_dac}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M2
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l6 lab=sum}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l7 lab=ref_dac}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -440 0 0 {name=MU1
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -470 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 -410 0 1 {name=l10 lab=u0}
C {devices/lab_pin.sym} 440 -440 0 0 {name=l11 lab=ref_dac}
C {devices/lab_pin.sym} 480 -440 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 580 -440 0 0 {name=MU2
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l14 lab=u1}
C {devices/lab_pin.sym} 560 -440 0 0 {name=l15 lab=ref_dac}
C {devices/lab_pin.sym} 600 -440 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 700 -440 0 0 {name=MU3
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 720 -470 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 720 -410 0 1 {name=l18 lab=u1}
C {devices/lab_pin.sym} 680 -440 0 0 {name=l19 lab=ref_dac}
C {devices/lab_pin.sym} 720 -440 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 -440 0 0 {name=MU4
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -470 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 840 -410 0 1 {name=l22 lab=u2}
C {devices/lab_pin.sym} 800 -440 0 0 {name=l23 lab=ref_dac}
C {devices/lab_pin.sym} 840 -440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 -440 0 0 {name=MU5
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -470 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 960 -410 0 1 {name=l26 lab=u2}
C {devices/lab_pin.sym} 920 -440 0 0 {name=l27 lab=ref_dac}
C {devices/lab_pin.sym} 960 -440 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -440 0 0 {name=MU6
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -470 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1080 -410 0 1 {name=l30 lab=u2}
C {devices/lab_pin.sym} 1040 -440 0 0 {name=l31 lab=ref_dac}
C {devices/lab_pin.sym} 1080 -440 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -440 0 0 {name=MU7
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1200 -470 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1200 -410 0 1 {name=l34 lab=u2}
C {devices/lab_pin.sym} 1160 -440 0 0 {name=l35 lab=ref_dac}
C {devices/lab_pin.sym} 1200 -440 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -440 0 0 {name=MU8
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1320 -470 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1320 -410 0 1 {name=l38 lab=u3}
C {devices/lab_pin.sym} 1280 -440 0 0 {name=l39 lab=ref_dac}
C {devices/lab_pin.sym} 1320 -440 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -440 0 0 {name=MU9
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1440 -410 0 1 {name=l42 lab=u3}
C {devices/lab_pin.sym} 1400 -440 0 0 {name=l43 lab=ref_dac}
C {devices/lab_pin.sym} 1440 -440 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -440 0 0 {name=MU10
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1560 -470 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1560 -410 0 1 {name=l46 lab=u3}
C {devices/lab_pin.sym} 1520 -440 0 0 {name=l47 lab=ref_dac}
C {devices/lab_pin.sym} 1560 -440 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -440 0 0 {name=MU11
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1680 -470 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1680 -410 0 1 {name=l50 lab=u3}
C {devices/lab_pin.sym} 1640 -440 0 0 {name=l51 lab=ref_dac}
C {devices/lab_pin.sym} 1680 -440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -440 0 0 {name=MU12
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1800 -470 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1800 -410 0 1 {name=l54 lab=u3}
C {devices/lab_pin.sym} 1760 -440 0 0 {name=l55 lab=ref_dac}
C {devices/lab_pin.sym} 1800 -440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -440 0 0 {name=MU13
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1920 -410 0 1 {name=l58 lab=u3}
C {devices/lab_pin.sym} 1880 -440 0 0 {name=l59 lab=ref_dac}
C {devices/lab_pin.sym} 1920 -440 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2020 -440 0 0 {name=MU14
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2040 -470 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2040 -410 0 1 {name=l62 lab=u3}
C {devices/lab_pin.sym} 2000 -440 0 0 {name=l63 lab=ref_dac}
C {devices/lab_pin.sym} 2040 -440 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2140 -440 0 0 {name=MU15
L=4
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2160 -470 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2160 -410 0 1 {name=l66 lab=u3}
C {devices/lab_pin.sym} 2120 -440 0 0 {name=l67 lab=ref_dac}
C {devices/lab_pin.sym} 2160 -440 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -300 0 0 {name=MS0
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l69 lab=u0}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l70 lab=sum}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l71 lab=b0}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 0 {name=MD0
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -330 0 1 {name=l73 lab=u0}
C {devices/lab_pin.sym} 640 -270 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l75 lab=bb0}
C {devices/lab_pin.sym} 640 -300 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 460 -120 0 0 {name=MIP0
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 480 -90 0 1 {name=l78 lab=bb0}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l79 lab=b0}
C {devices/lab_pin.sym} 480 -120 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 620 -120 0 0 {name=MIN0
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 640 -150 0 1 {name=l81 lab=bb0}
C {devices/lab_pin.sym} 640 -90 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 600 -120 0 0 {name=l83 lab=b0}
C {devices/lab_pin.sym} 640 -120 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 -300 0 0 {name=MS1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -330 0 1 {name=l85 lab=u1}
C {devices/lab_pin.sym} 960 -270 0 1 {name=l86 lab=sum}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l87 lab=b1}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MD1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l89 lab=u1}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l90 lab=vss}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l91 lab=bb1}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 940 -120 0 0 {name=MIP1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -150 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 960 -90 0 1 {name=l94 lab=bb1}
C {devices/lab_pin.sym} 920 -120 0 0 {name=l95 lab=b1}
C {devices/lab_pin.sym} 960 -120 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -120 0 0 {name=MIN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1120 -150 0 1 {name=l97 lab=bb1}
C {devices/lab_pin.sym} 1120 -90 0 1 {name=l98 lab=vss}
C {devices/lab_pin.sym} 1080 -120 0 0 {name=l99 lab=b1}
C {devices/lab_pin.sym} 1120 -120 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -300 0 0 {name=MS2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l101 lab=u2}
C {devices/lab_pin.sym} 1440 -270 0 1 {name=l102 lab=sum}
C {devices/lab_pin.sym} 1400 -300 0 0 {name=l103 lab=b2}
C {devices/lab_pin.sym} 1440 -300 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1580 -300 0 0 {name=MD2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l105 lab=u2}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1560 -300 0 0 {name=l107 lab=bb2}
C {devices/lab_pin.sym} 1600 -300 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1420 -120 0 0 {name=MIP2
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1440 -150 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1440 -90 0 1 {name=l110 lab=bb2}
C {devices/lab_pin.sym} 1400 -120 0 0 {name=l111 lab=b2}
C {devices/lab_pin.sym} 1440 -120 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -120 0 0 {name=MIN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -150 0 1 {name=l113 lab=bb2}
C {devices/lab_pin.sym} 1600 -90 0 1 {name=l114 lab=vss}
C {devices/lab_pin.sym} 1560 -120 0 0 {name=l115 lab=b2}
C {devices/lab_pin.sym} 1600 -120 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MS3
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -330 0 1 {name=l117 lab=u3}
C {devices/lab_pin.sym} 1920 -270 0 1 {name=l118 lab=sum}
C {devices/lab_pin.sym} 1880 -300 0 0 {name=l119 lab=b3}
C {devices/lab_pin.sym} 1920 -300 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2060 -300 0 0 {name=MD3
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -330 0 1 {name=l121 lab=u3}
C {devices/lab_pin.sym} 2080 -270 0 1 {name=l122 lab=vss}
C {devices/lab_pin.sym} 2040 -300 0 0 {name=l123 lab=bb3}
C {devices/lab_pin.sym} 2080 -300 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -120 0 0 {name=MIP3
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -150 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 1920 -90 0 1 {name=l126 lab=bb3}
C {devices/lab_pin.sym} 1880 -120 0 0 {name=l127 lab=b3}
C {devices/lab_pin.sym} 1920 -120 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2060 -120 0 0 {name=MIN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2080 -150 0 1 {name=l129 lab=bb3}
C {devices/lab_pin.sym} 2080 -90 0 1 {name=l130 lab=vss}
C {devices/lab_pin.sym} 2040 -120 0 0 {name=l131 lab=b3}
C {devices/lab_pin.sym} 2080 -120 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=M3
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l133 lab=sum}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 280 -120 0 0 {name=l135 lab=sum}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=M4
L=0.5
W=8
nf=2
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 320 10 0 1 {name=l137 lab=idac}
C {devices/lab_pin.sym} 320 70 0 1 {name=l138 lab=vss}
C {devices/lab_pin.sym} 280 40 0 0 {name=l139 lab=sum}
C {devices/lab_pin.sym} 320 40 0 1 {name=l140 lab=vss}
C {devices/ipin.sym} 80 -580 0 0 {name=p1 lab=b0}
C {devices/ipin.sym} 80 -550 0 0 {name=p2 lab=b1}
C {devices/ipin.sym} 80 -520 0 0 {name=p3 lab=b2}
C {devices/ipin.sym} 80 -490 0 0 {name=p4 lab=b3}
C {devices/iopin.sym} 80 -460 0 0 {name=p5 lab=ref_dac}
C {devices/iopin.sym} 80 -430 0 0 {name=p6 lab=idac}
C {devices/iopin.sym} 80 -400 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 80 -370 0 0 {name=p8 lab=vss}
