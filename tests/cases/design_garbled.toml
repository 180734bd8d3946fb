kit = "sky130"
[conditions
vicm = 0.15
