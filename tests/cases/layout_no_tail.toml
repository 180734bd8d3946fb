# Design file without the tail device
kit = "sky130"

[device.input]
model = "pfet_01v8"
w = 12.5
l = 1.0
nf = 16
