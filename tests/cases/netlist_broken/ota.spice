* ota: a stand-in that ngspice cannot read, for the failed-run tests
.subckt ota inp inn
R1 inp inn
.ends ota
