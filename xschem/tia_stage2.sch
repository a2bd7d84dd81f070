v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_stage2: second core gain stage, NMOS pair, PMOS current-source loads, resistive common-mode sense} 160 -560 0 0 0.4 0.4 {}
N 320 -370 320 -330 {lab=outn}
N 500 -370 500 -330 {lab=outp}
N 320 -270 320 -250 {lab=tail}
N 500 -270 500 -250 {lab=tail}
N 320 -250 500 -250 {lab=tail}
N 410 -250 410 -230 {lab=tail}
N 320 -430 320 -460 {lab=vdd}
N 500 -430 500 -460 {lab=vdd}
N 320 -460 500 -460 {lab=vdd}
N 410 -170 410 -140 {lab=vss}
N 660 -350 660 -330 {lab=outp}
N 780 -350 780 -330 {lab=outn}
N 660 -270 660 -250 {lab=cm}
N 780 -270 780 -250 {lab=cm}
N 660 -250 720 -250 {lab=cm}
N 720 -250 780 -250 {lab=cm}
N 720 -250 720 -230 {lab=cm}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M4
L=0.25
W=76
nf=19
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
C {sky130_fd_pr/pfet_01v8.sym} 520 -400 0 1 {name=M5
L=0.25
W=76
nf=19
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M1
L=0.15
W=10
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 1 {name=M2
L=0.15
W=10
nf=5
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
C {sky130_fd_pr/nfet_01v8.sym} 390 -200 0 0 {name=M3
L=0.5
W=40
nf=10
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
C {sky130_fd_pr/res_high_po.sym} 660 -300 0 0 {name=R1
W=0.69
L=2.715
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} 780 -300 0 0 {name=R2
W=0.69
L=2.715
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l1 lab=vload}
C {devices/lab_pin.sym} 540 -400 0 1 {name=l2 lab=vload}
C {devices/lab_pin.sym} 320 -400 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 500 -400 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l5 lab=inp}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l6 lab=inn}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 370 -200 0 0 {name=l9 lab=vtail}
C {devices/lab_pin.sym} 410 -200 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 320 -350 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 500 -350 0 1 {name=l12 lab=outp}
C {devices/lab_pin.sym} 410 -460 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 410 -140 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 410 -250 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 660 -350 0 1 {name=l16 lab=outp}
C {devices/lab_pin.sym} 780 -350 0 1 {name=l17 lab=outn}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 760 -300 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l20 lab=cm}
C {devices/ipin.sym} 120 -520 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 120 -490 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 700 -460 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 700 -430 0 0 {name=p4 lab=outn}
C {devices/opin.sym} 700 -400 0 0 {name=p9 lab=cm}
C {devices/ipin.sym} 120 -400 0 0 {name=p5 lab=vload}
C {devices/ipin.sym} 120 -370 0 0 {name=p6 lab=vtail}
C {devices/iopin.sym} 120 -340 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} 120 -310 0 0 {name=p8 lab=vss}
