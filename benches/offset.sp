* offset: input-referred offset of the OTA, one mismatch sample
.param vicm=0.15 kcm=0.5

* supply, references and clocks held in phase 1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vp1 phi1 0 {vdd}
Vp2 phi2 0 0

* unity feedback through the DC servo, so the input difference is the offset
Eerr err 0 outp outn 1
Lsv err srv 1G
Csv srv 0 1
Binp inp 0 V = {vicm} - 0.5*v(srv)
Binn inn 0 V = {vicm} + 0.5*v(srv)

* CMFB equilibrium held at cmc through 1 GH
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(xdut.vbc)
Lcm cmh xdut.cmc 1G

xdut vdd vss inp inn outp outn outp outn vcm phi1 phi2 ota

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps.spice

.control
op
let vos_mv = (v(inp) - v(inn))*1e3
print vos_mv
.endc
.end
