# garbled: an unclosed table header
[tia_stage1.pair
model = "nfet_01v8"
