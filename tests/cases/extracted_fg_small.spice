* extracted netlist cut down to the capacitors around the floating gate,
* with 0.0999 fF to RSTB and 0.1 fF to RSTI, nets that move at the release
.subckt pseudoexp VDD VSS EN RST IREF IIN IEXP IOUT
Cw0 FG a 1.5e-15
Cw1 A fg 0.5e-15
Cw2 iref FG 1e-15
Cw3 FG VSS 0.25e-15
Cw4 d1 FG 0.75e-15
Cw5 rstb FG 0.0999e-15
Cw6 FG rsti 0.1e-15
Cw7 VSS IEXP 9e-15
.ends
