v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tia_cmfb: common-mode amplifier, nfet pair into a pfet diode on vload} 160 -620 0 0 0.4 0.4 {}
N 580 -450 580 -470 {lab=vdd}
N 580 -390 580 -370 {lab=vload}
N 380 -290 380 -310 {lab=vdd}
N 380 -230 380 -210 {lab=src}
N 580 -290 580 -310 {lab=vload}
N 580 -230 580 -210 {lab=src}
N 480 -130 480 -150 {lab=src}
N 480 -70 480 -50 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -420 0 0 {name=M4
L=0.25
W=4
nf=1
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
C {sky130_fd_pr/nfet_01v8.sym} 360 -260 0 0 {name=M1
L=0.75
W=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 560 -260 0 0 {name=M2
L=0.75
W=2
nf=2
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
C {sky130_fd_pr/nfet_01v8.sym} 460 -100 0 0 {name=M3
L=0.5
W=4
nf=2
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
C {devices/lab_pin.sym} 580 -470 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 580 -370 0 1 {name=l2 lab=vload}
C {devices/lab_pin.sym} 540 -420 0 0 {name=l3 lab=vload}
C {devices/lab_pin.sym} 580 -420 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 380 -310 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 380 -210 0 1 {name=l6 lab=src}
C {devices/lab_pin.sym} 340 -260 0 0 {name=l7 lab=cm}
C {devices/lab_pin.sym} 380 -260 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 580 -310 0 1 {name=l9 lab=vload}
C {devices/lab_pin.sym} 580 -210 0 1 {name=l10 lab=src}
C {devices/lab_pin.sym} 540 -260 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 580 -260 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 480 -150 0 1 {name=l13 lab=src}
C {devices/lab_pin.sym} 480 -50 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 440 -100 0 0 {name=l15 lab=vbn}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l16 lab=vss}
C {devices/ipin.sym} 120 -520 0 0 {name=p1 lab=cm}
C {devices/ipin.sym} 120 -490 0 0 {name=p2 lab=vcm}
C {devices/opin.sym} 120 -460 0 0 {name=p3 lab=vload}
C {devices/ipin.sym} 120 -430 0 0 {name=p4 lab=vbn}
C {devices/iopin.sym} 120 -400 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 120 -370 0 0 {name=p6 lab=vss}
