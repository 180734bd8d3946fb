* op: operating point of the OTA at {{ corner.name }}, servo on the differential output
{{ header }}
.include {{ netlist }}
.param vicm={{ vicm }} kcm={{ kcm }} vod=0

* supply, references and clocks held in phase 1
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvcm vcm 0 {kcm*vdd}
Vp1 phi1 0 {vdd}
Vp2 phi2 0 0

* DC servo that holds the differential output at vod through 1 GH
Berr err 0 V = v(outp) - v(outn) - vod
Lsv err srv 1G
Csv srv 0 1
Binp inp 0 V = {vicm} - 0.5*v(srv)
Binn inn 0 V = {vicm} + 0.5*v(srv)

* CMFB equilibrium held at cmc through 1 GH
Bcm cmh 0 V = 0.5*(v(outp) + v(outn)) - v(vcm) + v(xdut.vbc)
Lcm cmh xdut.cmc 1G

xdut vdd vss inp inn outp outn outp outn vcm phi1 phi2 ota

* hold every resistor end between the rails, as the benches do
.include {{ clamps }}

.control
{%- for vod in points %}
alterparam vod={{ vod }}
reset
op
echo "point {{ vod }}"
print v(vdd) v(outp) v(outn) v(xdut.qp) v(xdut.qn) v(xdut.fp) v(xdut.fn) v(xdut.xcore.xin.cs)
{%- for dev in devices %}
{%- for quantity in quantities %}
print @m.xdut.{{ dev.path }}.msky130_fd_pr__{{ dev.model }}[{{ quantity }}]
{%- endfor %}
{%- endfor %}
{%- endfor %}
echo "end"
.endc
.end
