{% import "devices.j2" as x -%}
{% import "boosters.j2" as b with context -%}
* Parts of ota for the benches that build the amplifier from its cells

* load compensation of ota
.subckt ota_load outp outn vss
{{ x.cap("XCOP", "outp vss", d.out_comp) }}
{{ x.cap("XCON", "outn vss", d.out_comp) }}
.ends ota_load

* each booster with its common-mode loop open: cmb on the sense pairs and the diode, cmg on the steered devices
{{ b.boostn("ota_boostn_cm", "cmg") }}

{{ b.boostp("ota_boostp_cm", "cmg") }}
