kit = "sky130"

[conditions]
vicm = 0.15
vcm_ratio = 0.5

[device.input]
model = "pfet_01v8"
w = 0.0
l = 1.0
nf = 16
