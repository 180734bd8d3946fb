kit = "sky130"

[conditions]
vicm = 0.15
vcm_ratio = 0.5

[resistor.top_res]
model = "res_xhigh_po_5p73"
l = 15.5
units = 2.5
