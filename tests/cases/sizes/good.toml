# sizes file of every cell, with values apart from the committed ones, used by the reader and annotate tests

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

[tia_stage1.sense]
model = "res_high_po"
w     = 1.41
l     = 2.5

[tia_stage2.pair]
model = "nfet_01v8"
w     = 1.5
l     = 0.15
nf    = 6

[tia_stage2.tail]
model = "nfet_01v8"
w     = 2.0
l     = 0.5
nf    = 4

[tia_stage2.load]
model = "pfet_01v8"
w     = 3.0
l     = 0.25
nf    = 4

[tia_stage2.sense]
model = "res_high_po"
w     = 0.69
l     = 3.0

[tia_stage3.pair]
model = "nfet_01v8"
w     = 1.0
l     = 0.15
nf    = 8

[tia_stage3.tail]
model = "nfet_01v8"
w     = 2.0
l     = 0.5
nf    = 6

[tia_stage3.load]
model = "pfet_01v8"
w     = 2.0
l     = 0.25
nf    = 8

[tia_stage3.sense]
model = "res_high_po"
w     = 0.35
l     = 0.5

[tia_cmfb.pair]
model = "nfet_01v8"
w     = 1.0
l     = 1.0
nf    = 2

[tia_cmfb.tail]
model = "nfet_01v8"
w     = 1.0
l     = 1.0
nf    = 1

[tia_cmfb.diode]
model = "pfet_01v8"
w     = 2.0
l     = 0.5
nf    = 2

[tia_bias.reference]
model = "nfet_01v8"
w     = 1.0
l     = 1.0
nf    = 2

[tia_bias.sink]
model = "nfet_01v8"
w     = 1.0
l     = 1.0
nf    = 2

[tia_bias.resistor]
model = "res_high_po"
w     = 0.35
l     = 20.0

[tia_bias.level]
model = "pfet_01v8"
w     = 1.0
l     = 1.0
nf    = 2

[tia_bias.pass]
model = "pfet_01v8"
w     = 1.0
l     = 0.5
nf    = 2

[tia_bias.compensation]
model = "cap_mim_m3_1"
w     = 8.0
l     = 9.0

[tia_feedback.resistor]
model = "res_high_po"
w     = 0.69
l     = 9.0

[tia_feedback.leg]
model = "pfet_01v8"
w     = 2.0
l     = 0.35
nf    = 6

[tia_feedback.replica]
model = "pfet_01v8"
w     = 2.0
l     = 0.35
nf    = 2

[tia_feedback.capacitor]
model = "cap_mim_m3_1"
w     = 3.0
l     = 2.5

[input_dummy_cap.unit]
model = "cap_mim_m3_1"
w     = 10.0
l     = 12.5

[gain_dac.reference]
model = "pfet_01v8"
w     = 0.6
l     = 4.0
nf    = 36

[gain_dac.unit]
model = "pfet_01v8"
w     = 0.6
l     = 4.0
nf    = 1

[gain_dac.bleed]
model = "pfet_01v8"
w     = 2.095
l     = 4.0
nf    = 1

[gain_dac.switch]
model = "pfet_01v8"
w     = 1.0
l     = 0.15
nf    = 1

[gain_dac.logic_n]
model = "nfet_01v8"
w     = 0.42
l     = 0.15
nf    = 1

[gain_dac.logic_p]
model = "pfet_01v8"
w     = 0.84
l     = 0.15
nf    = 1

[gain_dac.mirror]
model = "nfet_01v8"
w     = 4.0
l     = 0.5
nf    = 2

[gain_code]
i_bleed = 2.0e-6
i_unit  = 0.5e-6
