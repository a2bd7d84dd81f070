v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_bias: common-mode reference, vcm as a buffered copy of the stage 3 common mode, and the DAC reference sink} 160 -620 0 0 0.4 0.4 {}
N 380 -470 380 -490 {lab=vdd}
N 380 -410 380 -390 {lab=vref}
N 380 -330 380 -350 {lab=cm}
N 380 -270 380 -250 {lab=vin}
N 380 -170 380 -190 {lab=vin}
N 380 -110 380 -90 {lab=vss}
N 580 -330 580 -350 {lab=vcm}
N 580 -270 580 -250 {lab=x}
N 580 -170 580 -190 {lab=x}
N 580 -110 580 -90 {lab=vss}
N 780 -470 780 -490 {lab=vdd}
N 780 -410 780 -390 {lab=vcm}
N 180 -170 180 -190 {lab=ibias}
N 180 -110 180 -90 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 380 -440 0 0 {name=R1
W=0.35
L=19.985
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 360 -300 0 0 {name=M2
L=0.18
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 360 -140 0 0 {name=M3
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 560 -300 0 0 {name=M4
L=0.18
W=24
nf=12
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 560 -140 0 0 {name=M5
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -440 0 0 {name=M6
L=0.25
W=8
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 160 -140 0 0 {name=M1
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 380 -490 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 -390 0 1 {name=l2 lab=vref}
C {devices/lab_pin.sym} 360 -440 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 380 -350 0 1 {name=l4 lab=cm}
C {devices/lab_pin.sym} 380 -250 0 1 {name=l5 lab=vin}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l6 lab=vin}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l7 lab=cm}
C {devices/lab_pin.sym} 380 -190 0 1 {name=l8 lab=vin}
C {devices/lab_pin.sym} 380 -90 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 380 -140 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 580 -350 0 1 {name=l12 lab=vcm}
C {devices/lab_pin.sym} 580 -250 0 1 {name=l13 lab=x}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l14 lab=vin}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 580 -190 0 1 {name=l16 lab=x}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 540 -140 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 580 -140 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 780 -490 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 780 -390 0 1 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 740 -440 0 0 {name=l22 lab=x}
C {devices/lab_pin.sym} 780 -440 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 180 -190 0 1 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 180 -90 0 1 {name=l25 lab=vss}
C {devices/lab_pin.sym} 140 -140 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 180 -140 0 1 {name=l27 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -300 0 0 {name=C1
model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 900 -330 0 1 {name=l28 lab=x}
C {devices/lab_pin.sym} 900 -270 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -140 0 0 {name=M7
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 -170 0 1 {name=l30 lab=vref}
C {devices/lab_pin.sym} 1040 -140 0 0 {name=l31 lab=ibias}
C {devices/lab_pin.sym} 1080 -140 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 1080 -110 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -140 0 0 {name=M8
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1280 -170 0 1 {name=l34 lab=ref_dac}
C {devices/lab_pin.sym} 1240 -140 0 0 {name=l35 lab=ibias}
C {devices/lab_pin.sym} 1280 -140 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1280 -110 0 1 {name=l37 lab=vss}
C {devices/ipin.sym} 120 -580 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} 120 -550 0 0 {name=p2 lab=cm}
C {devices/opin.sym} 120 -520 0 0 {name=p3 lab=vref}
C {devices/opin.sym} 120 -490 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} 120 -460 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 120 -430 0 0 {name=p6 lab=vss}
C {devices/opin.sym} 120 -400 0 0 {name=p7 lab=ref_dac}
