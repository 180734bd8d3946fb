# Smaller pair and tail with other finger sizes
kit = "sky130"

[conditions]
vicm = 0.15
vcm_ratio = 0.5

[device.input]
model = "pfet_01v8"
w = 3.0
l = 0.5
nf = 8

[device.tail]
model = "pfet_01v8"
w = 2.0
l = 0.15
nf = 4
