* clamps of a netlist with no kit resistor, so that the supply bench reaches ngspice
