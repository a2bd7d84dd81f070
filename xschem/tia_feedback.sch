v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_feedback: feedback legs, poly resistor beside a triode pfet, and replica} 160 -620 0 0 0.4 0.4 {}
N 400 -430 400 -450 {lab=outn}
N 400 -370 400 -350 {lab=inp}
N 600 -430 600 -450 {lab=inp}
N 600 -370 600 -350 {lab=outn}
N 400 -230 400 -250 {lab=outp}
N 400 -170 400 -150 {lab=inn}
N 600 -230 600 -250 {lab=inn}
N 600 -170 600 -150 {lab=outp}
N 820 -330 820 -350 {lab=vcm}
N 820 -270 820 -250 {lab=idac}
C {sky130_fd_pr/res_high_po.sym} 400 -400 0 0 {name=R1
W=0.35
L=3.77
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 580 -400 0 0 {name=M1
L=0.25
W=12
nf=3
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
C {sky130_fd_pr/res_high_po.sym} 400 -200 0 0 {name=R2
W=0.35
L=3.77
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 580 -200 0 0 {name=M2
L=0.25
W=12
nf=3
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
C {sky130_fd_pr/pfet_01v8.sym} 800 -300 0 0 {name=M3
L=0.25
W=48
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
C {devices/lab_pin.sym} 400 -450 0 1 {name=l1 lab=outn}
C {devices/lab_pin.sym} 400 -350 0 1 {name=l2 lab=inp}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 600 -450 0 1 {name=l4 lab=inp}
C {devices/lab_pin.sym} 600 -350 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 560 -400 0 0 {name=l6 lab=idac}
C {devices/lab_pin.sym} 600 -400 0 1 {name=l7 lab=inp}
C {devices/lab_pin.sym} 400 -250 0 1 {name=l8 lab=outp}
C {devices/lab_pin.sym} 400 -150 0 1 {name=l9 lab=inn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 600 -250 0 1 {name=l11 lab=inn}
C {devices/lab_pin.sym} 600 -150 0 1 {name=l12 lab=outp}
C {devices/lab_pin.sym} 560 -200 0 0 {name=l13 lab=idac}
C {devices/lab_pin.sym} 600 -200 0 1 {name=l14 lab=inn}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l16 lab=idac}
C {devices/lab_pin.sym} 780 -300 0 0 {name=l17 lab=idac}
C {devices/lab_pin.sym} 820 -300 0 1 {name=l18 lab=vcm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -400 0 0 {name=C1
model=cap_mim_m3_1
W=2.925
L=2.925
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -430 0 1 {name=l19 lab=inp}
C {devices/lab_pin.sym} 1000 -370 0 1 {name=l20 lab=outn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -200 0 0 {name=C2
model=cap_mim_m3_1
W=2.925
L=2.925
MF=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1000 -230 0 1 {name=l21 lab=inn}
C {devices/lab_pin.sym} 1000 -170 0 1 {name=l22 lab=outp}
C {devices/iopin.sym} 120 -520 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 120 -490 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 120 -460 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} 120 -430 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 120 -400 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} 120 -370 0 0 {name=p6 lab=idac}
C {devices/iopin.sym} 120 -340 0 0 {name=p7 lab=vss}
