{% import "devices.j2" as x -%}
.subckt ota_input inp inn fp fn vbp vdd vss
* tail
{{ x.fet("XMT", "cs vbp vdd vdd", d.tail) }}
* input pair, bodies on the common source
{{ x.fet("XMA", "fn inp cs cs", d.input) }}
{{ x.fet("XMB", "fp inn cs cs", d.input) }}
.ends ota_input
