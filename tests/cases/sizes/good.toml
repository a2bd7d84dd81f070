# sizes file of two devices, used by the reader tests
[tia_stage1.pair]
model = "nfet_01v8"
w     = 2.0
l     = 0.15
nf    = 4

[tia_stage1.tail]
model = "nfet_01v8"
w     = 1.0
l     = 0.5
nf    = 2

[tia_stage1.load]
model = "pfet_01v8"
w     = 4.0
l     = 0.35
nf    = 2
