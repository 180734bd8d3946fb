* openloop: DC differential gain of the OTA
.param vicm=0.15 kcm=0.5

* supply, references and clocks held in phase 1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vp1 phi1 0 {vdd}
Vp2 phi2 0 0

* AC source and DC servo, which nulls the differential output through 1 GH
Vac acs 0 dc 0 ac 1
Eerr err 0 outp outn 1
Lsv err srv 1G
Csv srv 0 1
Binp inp 0 V = {vicm} + 0.5*(v(acs) - v(srv))
Binn inn 0 V = {vicm} - 0.5*(v(acs) - v(srv))

* CMFB equilibrium held at cmc through 1 GH
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(xdut.vbc)
Lcm cmh xdut.cmc 1G

xdut vdd vss inp inn outp outn outp outn vcm phi1 phi2 ota

* hold every resistor end between the rails, because the kit resistor model lets the solver settle at kilovolts
.include ../netlist/ota_clamps.spice
Cl1 outp 0 0.5p
Cl2 outn 0 0.5p

.control
op
print v(outp) v(outn) v(xdut.cmc) v(xdut.fp) v(xdut.fn) v(xdut.bn_p) v(xdut.bp_p) v(xdut.qp) v(xdut.vbc)
ac dec 10 1 1e9
let vod = v(outp) - v(outn)
meas ac gain_db find vdb(vod) at=1
.endc
.end
