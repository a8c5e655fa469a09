* no capacitor touches the floating gate
.subckt pseudoexp VDD VSS EN RST IREF IIN IEXP IOUT
Cw0 VSS A 1.5e-15
.ends
