* res_xhigh_po_0p69 noise alone and with a plain-resistor companion
* Side a holds the kit resistor alone. Side b adds a plain resistor of the kit's value and a noiseless
* conductance of -1/R across it, so that only the plain resistor's thermal noise is added.
.param length=9.2
.param weff={0.69-0.056+2*sw_polycd}
.param rhead={188.2/(weff+1.41)*sw_poly_head_res}
.param rbody={sw_sky130_fd_pr__res_xhigh_po_rs*(length-0.0592)/weff}
.param rkit={2*rhead+rbody}

Ia 0 a dc 1u ac 1
Xa a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}

Ib 0 b dc 1u ac 1
Xb b 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}
Rcomp b 0 {rkit}
Gcomp b 0 b 0 {-1/rkit}

.control
op
let va = v(a)
let vb = v(b)
let r_formula = @rcomp[resistance]
print va vb r_formula
noise v(a) ia dec 1 1e3 1e4
setplot noise1
let vn_kit = onoise_spectrum[0]
print vn_kit
noise v(b) ib dec 1 1e3 1e4
setplot noise3
let vn_companion = onoise_spectrum[0]
print vn_companion
.endc
.end
