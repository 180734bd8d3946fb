# A specification cut off inside a table header
kit = "sky130"

[margin
noise = 0.10
