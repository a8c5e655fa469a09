* extracted netlist cut down to the capacitors around the floating gate
.subckt pseudoexp VDD VSS EN RST IREF IIN IEXP IOUT
Cw0 FG a 1.5e-15
Cw1 A fg 0.5e-15
Cw2 iref FG 1e-15
Cw3 FG VSS 0.25e-15
Cw4 d1 FG 0.75e-15
Cw5 VSS IEXP 9e-15
.ends
