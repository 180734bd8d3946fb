* ota_input: an empty stand-in for the failed-run tests
.subckt ota_input inp inn
R1 inp inn 1k
.ends ota_input
