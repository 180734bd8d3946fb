# Design file for a kit that the generator does not draw
kit = "nokit"

[device.input]
model = "pfet_01v8"
w = 12.5
l = 1.0
nf = 16

[device.tail]
model = "pfet_01v8"
w = 8.0
l = 1.0
nf = 16
