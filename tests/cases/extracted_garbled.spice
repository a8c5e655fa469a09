* a capacitor whose value cannot be read
.subckt pseudoexp VDD VSS EN RST IREF IIN IEXP IOUT
Cw0 FG A 1.5e-15
Cw1 FG VSS two
.ends
