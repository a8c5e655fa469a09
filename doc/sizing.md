# Sizing of pseudoexp

`saaexpsizer size pseudoexp` writes the design file `design/pseudoexp.tcl` from the design point `design/pseudoexp.point`, the gm/ID tables and the prediction, and writes its report to `build/sizing/pseudoexp.md`. The design point holds I_O, the supply range, the margins asked for, the wiring of the floating gate, the unit counts, the candidate units, the capacitor rule and the switches, header and logic as they stand. The design file says that it is generated and by which command, and `make` rebuilds the netlist, the layout and the views from it. The run below wrote the design file of this commit; it took about 26 minutes on 8 processors (`saaexpsizer size pseudoexp -j 8`, 24 December 2026).

## Method

1. Every combination of the candidate NMOS unit, PMOS bank unit, MP1 and MPA unit and k1 is one candidate. The unit counts are held in their ratios: MA, MB, MF, MAC, MAX and MBC at 4, 4, 16, 4, 8 and 8 (MBC as four strings of two), MBH at 2, and MPB, MPS and MPR at 2, 8 and 4, with MP1 and MPA at 5 each and REP, the level detector of the bank-gate pull-down, at 6 bank units. Every W must lie on a width of the tables and every L within their lengths, or the tool stops on the design point.
2. C_T is the smallest total that keeps C_P/C_T at the ratio of the design point, with C_P the gate capacitance of MF from the tables at the reset point and the floating gate's wiring to nets other than A and IREF. The wiring to A adds to C1 and the wiring to IREF adds to C2, so C1 gives the k1 asked for at tt with k1 = (C1 + W_A + C_GD)/C_T, and C2 is what is left after W_B. The three wiring terms come from an extraction of the layout (`saaexpsizer wiring pseudoexp -netlist FILE`, which compares them with the design file within 10 %). C1 and C2 are drawn as square units on a 0.02 um grid.
3. The prediction solves each candidate at tt, ss_cold and ff_hot at both supplies and at the six crossings at 1.35 V, at the 11 values of x, in parallel worker processes. A candidate without headroom at any of them drops out with the path that lacks it.
4. The length of MBH is tuned, on a 0.05 um grid from half to one and a half times the length of the NMOS unit, so that the exponential error is centred over every case, with I_MBH recomputed from the tables at the solved V_B and V_IEXP. The candidate is then solved again with that length. Its area is that of the bounding box of the layout generator's plan for it (`layout::plan`), and a candidate whose plan fails drops out with the generator's message. The report gives the gate area of the sized units beside the box.
5. A candidate meets the margins when the squarer at x = +0.5 lies within 5 % less the squarer margin and every exponential error within 0.75 dB less its margin, at every case. Only such a candidate gets the transient checks of steps 6 to 8. They run after the prediction of every candidate, in ascending order of box area, and stop once a candidate meets every check and every candidate whose box is within 1 % of its box has been checked. The report marks each candidate left unchecked, and the pick never takes one. When no candidate meets every check, every candidate that meets the margins is checked.
6. The mismatch weights come from paired transients on the schematic at tt, 1.5 V and x = 0, after the specified wake-up, at the accurate tolerances. One run has a 1 mV source in the gate lead of every unit of one group, and one run has none. The sigma of I_EXP is the root sum of each weight times the group's V_T sigma, A_VT / sqrt(W L N), with A_VT of 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt). The mean gain error comes from the prediction, and the mean plus 3 sigma must stay under 0.6 dB less the gain margin. With the counts held, the report gives the smallest NMOS and PMOS unit areas that meet the same budget, from the Lagrange condition over the two unit areas.
7. The wake-up check runs the schematic at every case with the reset held 4 us, and compares V_FG 1 us after EN, when RST falls in the specified wake-up, with V_FG at the end of the long reset. The architecture asks for 0.1 mV.
8. The injection check runs the schematic at tt and the highest supply, x = 0, after the specified wake-up, and reads V_FG, V_A and V_B 2 ns before RST falls and 20 ns after. The step of V_FG less k1 dV_A and k2 dV_B, with k1 and k2 from the MIM units and MF's gate as the schematic has them, is what SR1 injected and fed through. The architecture allows 0.4 mV.
9. The pick ranks the candidates in three tiers: those that meet the margins, the mismatch, the injection and the wake-up; those that miss only the wake-up; and the rest. In the first tier the smallest box wins, areas within 1 % count as equal, and the larger margin then decides. In a lower tier the smallest shortfall wins, each shortfall counted in parts of its own limit. When the best candidate misses a margin, the mismatch or the injection, the tool stops with its figures and writes nothing. When it misses only the wake-up, the tool writes the design and the report says so.
10. The report gives the headroom of every device on a path of the architecture's headroom table at ss_cold and the lowest supply (V_DS less V_DSAT, the least over the reset and x = -0.5 and +0.5), C_P/C_T and k1 at both MIM corners, the droop at ff_hot from the predicted leakage of SR1, the charge injection of SR1 by simulation and, for comparison, as half the channel charge of each device, and the wake-up figure of every case.

The tool sizes the level detector REP with the bank unit. The rest of the logic, the load of the detector and the switches come from the design point's fixed block.

## Chosen sizes

| device | size | reason |
|---|---|---|
| MA, MB, MF, MAC, MAX, MBC | W 1 um, L 5 um | the smallest gate area of the candidates that meet every check; the units of 1 um by 8 um miss the squarer margin at fs_hot (predicted +5.6 % to +7.2 %, candidates 13 to 17) or leave the reset 6.6 mV from its final value (candidate 18, the previous sizing's units), and those of 1 um by 6 um add 46 um2; the mismatch budget needs 3.17 um2 a unit |
| MPB, MPS, MPR | W 5 um, L 3 um | the smallest bank unit offered; 5 um by 4 um adds 70 um2, and the 7 um by 5 um bank leaves the reset 0.61 mV from its final gate voltage at ff_hot_highc (candidate 5); the mismatch budget needs 12.11 um2 a unit |
| MP1, MPA | W 9.2 um, L 9.2 um | their weights are near 0.06 %/mV, and the long channel keeps their output conductance low where A and D1 move across x |
| MBH | 2 units, W 0.9 um, L 4.9 um | the length that centres the predicted exponential error over every case |
| C1, C2 | 4 units of 15.24 um, 3 units of 15.88 um | k1 = 0.49 at tt with C_P/C_T = 0.120, the wiring to A and IREF counted in C1 and C2; the candidate with k1 = 0.485 has the same area and a mean plus 3 sigma of 0.530 dB against 0.488 dB, so the larger margin picks 0.49 |
| REP | 6 bank units (5 um by 3 um) | the level detector that ends the bank-gate pull-down (section Wake-up); the count is the design point's |
| LD | 10 units of 0.42 um by 8 um in series, nfet_01v8, gate on KICK | the detector's load: the pull-down ends once REP carries more than LD, which happens as PB nears its final value |
| PDLV | 0.42 um by 0.5 um, nfet_01v8 | clears LV in power-down |
| SR1P | W 3 um, L 0.35 um | at 2 um the slow PMOS at -40 C let A run 100 mV ahead of the gate in the wake-up, and the reset was 0.18 mV short at sf_cold in an exploratory run on an extracted netlist during the sizing; its injection stays within the allowance (section Charge injection of SR1 below) |
| PDA, PDB, PUPB, PUD1, EN and RST inverters | L 0.5 um | at 0.15 um each gate leaked up to 66 nA at 125 C in power-down |

The delay from EN (DLEN, DLEP, CDE and the inverter after it) that ended the bank-gate pull-down is gone: the pull-down now ends on the level of PB, as the architecture asks where the delay cannot serve every corner.

The layout keeps the floorplan of the first layout with one change: the floating gate and A take the facing edges of the NMOS and PMOS bus stacks (`layout::quiet_order`), so that no switching bus runs beside the floating gate. With the order of the first layout, the floating gate's bus ran between MBC's middle node and D1 on one stack and between RDL1 and IIN on the other, and the extraction of the first small-unit layout coupled 8.3 fF to RDL1, 16.8 fF to D1 and 11.5 fF to IIN. That moved the extracted squarer about 7 points below the schematic. With the quiet order these are 0.5 fF, 4.1 fF and 0.7 fF (exploratory extractions during the sizing). The wiring of the floating gate in the extraction of this layout (`saaexpsizer wiring pseudoexp -netlist` on the netlist of the sign-off run below) is 141.3 fF to A, 81.8 fF to IREF and 63.0 fF to other nets, within 1 % of the design point's 141, 82 and 63 fF.

## Report of the run

The report of the run that wrote the design file follows, as the tool wrote it, apart from its title.

### Candidates

- candidate 1 (NMOS unit 1 5, PMOS unit 5 3, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 4.9 um, C1 and C2 sides 15.24 um and 15.88 um, worst squarer +4.00 % at ff_hot_highc 1.35, worst exponential -0.561 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1285 um2, mean plus 3 sigma of the gain error 0.488 dB (limit 0.550 dB), reset +0.010 mV from its final gate voltage at sf_cold 1.35 V, SR1 injects +0.198 mV
- candidate 2 (NMOS unit 1 5, PMOS unit 5 3, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 4.8 um, C1 and C2 sides 15.16 um and 15.98 um, worst squarer -3.26 % at ss_cold_lowc 1.35, worst exponential -0.579 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1285 um2, mean plus 3 sigma of the gain error 0.530 dB (limit 0.550 dB), reset +0.013 mV from its final gate voltage at sf_cold 1.35 V, SR1 injects +0.198 mV
- candidate 3 (NMOS unit 1 5, PMOS unit 5 4, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 4.85 um, C1 and C2 sides 15.24 um and 15.88 um, worst squarer +3.63 % at ff_hot_highc 1.35, worst exponential -0.557 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1355 um2, mean plus 3 sigma of the gain error 0.450 dB (limit 0.550 dB), reset -0.035 mV from its final gate voltage at sf_hot 1.35 V, SR1 injects +0.198 mV
- candidate 4 (NMOS unit 1 5, PMOS unit 5 4, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 4.75 um, C1 and C2 sides 15.16 um and 15.98 um, worst squarer -3.56 % at ss_cold_lowc 1.35, worst exponential -0.574 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1355 um2, mean plus 3 sigma of the gain error 0.492 dB (limit 0.550 dB), reset -0.038 mV from its final gate voltage at sf_hot 1.35 V, SR1 injects +0.198 mV
- candidate 5 (NMOS unit 1 5, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 4.8 um, C1 and C2 sides 15.24 um and 15.88 um, worst squarer +3.26 % at ff_hot_highc 1.35, worst exponential +0.560 dB at ff_hot_highc 1.35 x = -0.5, gate area 1565 um2, mean plus 3 sigma of the gain error 0.390 dB (limit 0.550 dB), reset +0.614 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.195 mV, misses the wake-up
- candidate 6 (NMOS unit 1 5, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 4.7 um, C1 and C2 sides 15.16 um and 15.98 um, worst squarer -3.76 % at ss_cold_lowc 1.35, worst exponential +0.576 dB at ff_hot_highc 1.35 x = -0.5, gate area 1565 um2, mean plus 3 sigma of the gain error 0.430 dB (limit 0.550 dB), reset +0.629 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.195 mV, misses the wake-up
- candidate 7 (NMOS unit 1 6, PMOS unit 5 3, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 5.75 um, C1 and C2 sides 16.68 um and 17.32 um, worst squarer +4.23 % at fs_hot 1.35, worst exponential +0.510 dB at ff_hot_highc 1.35 x = -0.5, gate area 1331 um2, mean plus 3 sigma of the gain error 0.424 dB (limit 0.550 dB), reset +0.034 mV from its final gate voltage at sf_cold 1.35 V, SR1 injects +0.197 mV
- candidate 8 (NMOS unit 1 6, PMOS unit 5 3, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 5.65 um, C1 and C2 sides 16.58 um and 17.44 um, worst squarer -3.35 % at ss_cold_lowc 1.35, worst exponential -0.536 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1331 um2, mean plus 3 sigma of the gain error 0.491 dB (limit 0.550 dB), reset +0.039 mV from its final gate voltage at sf_cold 1.35 V, SR1 injects +0.197 mV
- candidate 9 (NMOS unit 1 6, PMOS unit 5 4, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 5.7 um, C1 and C2 sides 16.68 um and 17.32 um, worst squarer +4.15 % at fs_hot 1.35, worst exponential +0.510 dB at ff_hot_highc 1.35 x = -0.5, gate area 1401 um2, mean plus 3 sigma of the gain error 0.387 dB (limit 0.550 dB), reset -0.237 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.197 mV, misses the wake-up
- candidate 10 (NMOS unit 1 6, PMOS unit 5 4, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 5.6 um, C1 and C2 sides 16.58 um and 17.44 um, worst squarer -3.65 % at ss_cold_lowc 1.35, worst exponential -0.534 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1400 um2, mean plus 3 sigma of the gain error 0.454 dB (limit 0.550 dB), reset -0.255 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.197 mV, misses the wake-up
- candidate 11 (NMOS unit 1 6, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 5.7 um, C1 and C2 sides 16.68 um and 17.32 um, worst squarer +3.31 % at ff_hot_highc 1.35, worst exponential -0.517 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1611 um2, mean plus 3 sigma of the gain error 0.365 dB (limit 0.550 dB), reset +1.378 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.190 mV, misses the wake-up
- candidate 12 (NMOS unit 1 6, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 5.55 um, C1 and C2 sides 16.58 um and 17.44 um, worst squarer -3.88 % at ss_cold_lowc 1.35, worst exponential -0.527 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1610 um2, mean plus 3 sigma of the gain error 0.397 dB (limit 0.550 dB), reset +1.413 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.190 mV, misses the wake-up
- candidate 13 (NMOS unit 1 8, PMOS unit 5 3, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 7.55 um, C1 and C2 sides 19.22 um and 19.94 um, worst squarer +6.77 % at fs_hot 1.35, worst exponential -0.463 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1422 um2, misses
- candidate 14 (NMOS unit 1 8, PMOS unit 5 3, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 7.4 um, C1 and C2 sides 19.12 um and 20.06 um, worst squarer +5.79 % at fs_hot 1.35, worst exponential -0.475 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1422 um2, misses
- candidate 15 (NMOS unit 1 8, PMOS unit 5 4, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 7.5 um, C1 and C2 sides 19.22 um and 19.94 um, worst squarer +7.21 % at fs_hot 1.35, worst exponential -0.464 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1492 um2, misses
- candidate 16 (NMOS unit 1 8, PMOS unit 5 4, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 7.35 um, C1 and C2 sides 19.12 um and 20.06 um, worst squarer +6.26 % at fs_hot 1.35, worst exponential -0.476 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1492 um2, misses
- candidate 17 (NMOS unit 1 8, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 7.4 um, C1 and C2 sides 19.22 um and 19.94 um, worst squarer +5.62 % at fs_hot 1.35, worst exponential +0.463 dB at ff_hot_highc 1.35 x = -0.5, gate area 1702 um2, misses
- candidate 18 (NMOS unit 1 8, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 7.3 um, C1 and C2 sides 19.12 um and 20.06 um, worst squarer +4.62 % at fs_hot 1.35, worst exponential -0.480 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1702 um2, mean plus 3 sigma of the gain error 0.369 dB (limit 0.550 dB), reset +6.590 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.160 mV, misses the wake-up
- chosen: candidate 1 (NMOS unit 1 5, PMOS unit 5 3, MP1 and MPA 9.2 9.2, k1 0.49)

### Predicted transfer figures of the chosen candidate

| corner | VDD (V) | squarer at x = +0.5 (%) | exponential, least (dB) | exponential, greatest (dB) |
|---|---|---|---|---|
| tt | 1.35 | +0.98 | -0.314 | +0.256 |
| tt | 1.5 | +1.83 | -0.249 | +0.348 |
| ss_cold | 1.35 | +0.55 | -0.387 | +0.289 |
| ss_cold | 1.5 | +1.79 | -0.296 | +0.415 |
| ff_hot | 1.35 | +0.93 | -0.277 | +0.213 |
| ff_hot | 1.5 | +1.24 | -0.246 | +0.270 |
| sf_cold | 1.35 | -0.76 | -0.442 | +0.230 |
| sf_hot | 1.35 | +1.13 | -0.296 | +0.161 |
| fs_cold | 1.35 | +1.11 | -0.314 | +0.395 |
| fs_hot | 1.35 | +3.61 | -0.139 | +0.346 |
| ff_hot_highc | 1.35 | +4.00 | -0.091 | +0.515 |
| ss_cold_lowc | 1.35 | -2.23 | -0.561 | -0.017 |

### Mismatch

| group | change of I_EXP for +1 mV in its gate (%) |
|---|---|
| MA | -0.002 |
| MB | -0.539 |
| MF | -0.558 |
| MAC | +0.000 |
| MAX | +0.571 |
| MBH | +0.266 |
| MBC | +0.279 |
| MPB | +0.363 |
| MPS | -0.732 |
| MPR | +0.371 |
| MP1 | -0.060 |
| MPA | +0.060 |

The weights give a sigma of I_EXP of 1.552 % (0.1338 dB) with the chosen units. The prediction puts the mean gain error at x = 0 at -0.087 dB (tt, 1.5 V), so the mean plus 3 sigma is 0.488 dB against 0.550 dB (the limit of 0.6 dB less the margin). With the unit counts held, that budget is met by NMOS units of at least 3.17 um2 and PMOS bank units of at least 12.11 um2.

### Headroom at ss_cold, 1.35 V

| path | device | V_DS (V) | V_DSAT (V) | margin (V) |
|---|---|---|---|---|
| VDD, MH, MPS, node A, MF | MPS | 0.511 | 0.176 | +0.336 |
| VDD, MH, MPS, node A, MF | MF | 0.587 | 0.154 | +0.433 |
| VDD, MH, MPB, MBC | MBC | 0.438 | 0.240 | +0.198 |
| VDD, MH, MP1, MA | MA | 0.395 | 0.233 | +0.162 |
| VDD, MH, MPR, SWG | MPR | 0.412 | 0.176 | +0.236 |
| VDD, MH, MPA, node A | MPA | 0.511 | 0.188 | +0.324 |
| IEXP, MAX and MBH | MAX | 0.438 | 0.233 | +0.205 |
| IEXP, MAX and MBH | MBH | 0.438 | 0.233 | +0.205 |
| IOUT, MAC | MAC | 0.395 | 0.233 | +0.162 |

### Floating gate

C1 = 1.895 pF and C2 = 1.542 pF at the nominal MIM corner, and the wiring of the floating gate adds 141 fF to C1 and 82 fF to C2. C_P = 0.499 pF (gate of MF from the tables and 63 fF of wiring to other nets), C_P/C_T = 0.120. k1 = 0.4903 at tt; with every MIM unit 11.5 % high or low it moves to 0.4949 and 0.4831.

### Droop at ff_hot

| VDD (V) | x | leakage out of FG (pA) | change of V_FG in 100 us (mV) | change of I_EXP (%) |
|---|---|---|---|---|
| 1.35 | -0.5 | 2.7 | -0.064 | +0.036 |
| 1.35 | +0.0 | 4.9 | -0.118 | +0.066 |
| 1.35 | +0.5 | 7.6 | -0.183 | +0.102 |
| 1.5 | -0.5 | 0.2 | -0.006 | +0.003 |
| 1.5 | +0.0 | 0.4 | -0.009 | +0.005 |
| 1.5 | +0.5 | 0.6 | -0.013 | +0.008 |

### Charge injection of SR1

By simulation of the schematic at tt, 1.5 V and x = 0 after the specified wake-up, SR1 leaves +0.77 fC on the floating gate as it opens (V_FG from 2 ns before RST falls to 20 ns after, less k1 dV_A and k2 dV_B): +0.198 mV on the schematic's C_T of 3.872 pF and +0.184 mV on the C_T of 4.159 pF with the wiring. The allowance of the architecture is 0.4 mV, and the check holds the schematic's figure, the larger of the two, to it. Half the channel charge of SR1N and SR1P, from the gate capacitance of the tables at the reset point, would give +1.94 fC, +0.466 mV; that first-order figure takes no account of the share that goes to A, whose impedance is far below that of the floating gate, and is given for comparison only.

### Wake-up

V_FG 1 us after EN, when RST falls in the specified wake-up, against V_FG after a reset held 4 us, on the schematic:

| corner | VDD (V) | V_FG short of its final value (mV) |
|---|---|---|
| tt | 1.35 | +0.000 |
| tt | 1.5 | +0.000 |
| ss_cold | 1.35 | +0.003 |
| ss_cold | 1.5 | +0.002 |
| ff_hot | 1.35 | -0.002 |
| ff_hot | 1.5 | -0.002 |
| sf_cold | 1.35 | +0.010 |
| sf_hot | 1.35 | -0.003 |
| fs_cold | 1.35 | -0.000 |
| fs_hot | 1.35 | -0.002 |
| ff_hot_highc | 1.35 | -0.002 |
| ss_cold_lowc | 1.35 | +0.000 |

The reset settles within 0.1 mV before RST falls at every case (worst +0.010 mV at sf_cold, 1.35 V).

## Second figures for the report

- Charge injection: the tool reads the step 20 ns after release. A deck typed out in the same session from the same bench, read at 10, 20 and 50 ns after release, gave 0.199 mV each time (0.766 fC), so the reading does not depend on the moment once SR1 is off; at 100 ns and 150 ns, when A has moved by about 100 mV, the split into k1 dV_A and k2 dV_B no longer holds and it gave 0.175 mV and 0.146 mV. Half the channel charge, the usual first-order estimate, gives 2.5 times the simulated charge; `tests/size.test` checks the arithmetic of the split against a hand calculation, with A and B in both orders.
- Wake-up: the check on the schematic (report above) and on the extracted netlist (section Wake-up) agree within 0.03 mV at every case.
- Wiring: the floating gate's wiring that the design point assumes (141, 82 and 63 fF) against the extraction of this layout: 141.3, 81.8 and 63.0 fF.

## Predicted against simulated

The simulated figures come from the whole `signoff run signoff/dblinear.toml` on the extracted netlist of this design, run on 24 December 2026 in the session that wrote the design file. Each cell gives the predicted figure of the report, then the simulated one.

| corner | VDD (V) | squarer, predicted (%) | squarer, simulated (%) | exponential, predicted (dB) | exponential, simulated (dB) |
|---|---|---|---|---|---|
| tt | 1.35 | +0.98 | +1.74 | -0.314 to +0.256 | -0.266 to +0.111 |
| tt | 1.5 | +1.83 | +3.19 | -0.249 to +0.348 | -0.165 to +0.216 |
| ss_cold | 1.35 | +0.55 | +1.69 | -0.387 to +0.289 | -0.298 to +0.188 |
| ss_cold | 1.5 | +1.79 | +3.56 | -0.296 to +0.415 | -0.170 to +0.325 |
| ff_hot | 1.35 | +0.93 | +0.72 | -0.277 to +0.213 | -0.480 to -0.002 |
| ff_hot | 1.5 | +1.24 | +1.64 | -0.246 to +0.270 | -0.409 to +0.068 |

The same run met every other row of the specification at every corner and supply except the area and the prediction: settling (worst 1.035 us at ff_hot, 1.35 V), supply_enabled (worst 56.94 uA at ss_cold, 1.5 V, the reset included), supply_powerdown (worst 59.46 nA at ff_hot, 1.5 V), droop (worst 0.099 % at tt, 1.5 V) and gain_mismatch (the 30 samples at tt span -0.559 dB to +0.218 dB as mean minus and plus 3 sigma, under 0.6 dB). All four faults of the specification were caught: fg_short by LVS, cut_spacing by DRC, sigma_ratio by the exponential row (-1.84 dB) and coupling_cap_small by the squarer row (-23.2 %).

The squarer reads up to 1.8 points above its prediction. The prediction takes each MBC string of two units as one device of twice the length, and an ngspice operating point shows the string carrying 4.5 % less than that device (report "Prediction of pseudoexp", section Equations), so the bank runs low against I_O and I_IN. That error is in the prediction row, which stays open; the tool's margins (0.3 % for the squarer, 0.05 dB for the exponential) do not cover it, and the crossings below show how much room is left.

## Crossings

The transfer, wake and supply benches ran once at the six crossings on the extracted netlist, outside CI, with `signoff sim signoff/crossings.toml transfer wake supply --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc --at vdd=1.35`, on 24 December 2026 in the session that wrote the design file:

| crossing | squarer (%) | exponential (dB) | settling, worst (us) | droop, worst (%) | supply enabled, worst (uA) | supply in power-down (nA) |
|---|---|---|---|---|---|---|
| sf_cold | +1.41 | -0.302 to +0.149 | 0.820 | 0.105 | 56.24 | 0.06 |
| sf_hot | +1.33 | -0.416 to -0.011 | 0.957 | 0.046 | 52.54 | 3.87 |
| fs_cold | +1.75 | -0.274 to +0.215 | 0.835 | 0.053 | 53.14 | 0.07 |
| fs_hot | +2.32 | -0.330 to +0.090 | 1.076 | 0.109 | 53.49 | 89.85 |
| ff_hot_highc | +3.21 | -0.152 to +0.271 | 1.015 | 0.060 | 53.49 | 52.62 |
| ss_cold_lowc | -0.26 | -0.460 to -0.087 | 0.814 | 0.091 | 55.00 | 0.06 |

Every row holds at every crossing, so open item release1:crossings is closed with these figures.

## Wake-up

When EN rises, ENB falls, LV is low (PDLV held it there in power-down), and the NOR raises KICK. KICK turns on KPB, which pulls the gate line PB of the bank down, and the load LD on LV. As PB falls, the six REP units, whose gates are on PB and whose sources are on VH, carry more and more current. Once they carry more than LD, LV rises, the NOR drops KICK, the pull-down ends and LD lets go, so LV stays at VH with no current through REP. The pull-down thus ends on the level of PB at every corner, not after a delay that is too short at one corner and too long at another.

The tool's wake-up check on the schematic is in the report above (worst +0.010 mV at sf_cold, 1.35 V). The same check on the extracted netlist of the sign-off run (`tclsh benches/wake_extracted.tcl build/signoff/dblinear/netlists/pseudoexp.spice 8`, run in the same session) gave:

| corner | VDD (V) | V_FG short of its final value (mV) |
|---|---|---|
| tt | 1.35 | -0.002 |
| tt | 1.5 | -0.001 |
| ss_cold | 1.35 | +0.007 |
| ss_cold | 1.5 | +0.012 |
| ff_hot | 1.35 | +0.001 |
| ff_hot | 1.5 | +0.001 |
| sf_cold | 1.35 | -0.018 |
| sf_hot | 1.35 | -0.015 |
| fs_cold | 1.35 | +0.000 |
| fs_hot | 1.35 | -0.002 |
| ff_hot_highc | 1.35 | -0.009 |
| ss_cold_lowc | 1.35 | +0.002 |

The reset settles within 0.1 mV of its final gate voltage before RST falls at every corner and crossing, on the schematic and on the extracted netlist, and the reset draws at most 56.94 uA (ss_cold, 1.5 V) against the 60 uA of supply_enabled.

## Wake-up attempts

The design of the previous sizing (NMOS units of 1 um by 8 um, PMOS units of 7 um by 5 um, the pull-down ended by a delay from EN) settled the reset only to within 2.0 mV (sf_hot, 1.35 V). Analysis and four attempts, all run in the sessions of the sizing, led to the present cell.

Analysis. On the schematic of that cell at sf_hot and 1.35 V, V_FG rang after EN with a period of about 0.85 us and fell by a factor of about 11.5 each half period: a pole pair near 1.2 MHz to 1.5 MHz with a damping of about 0.6. An AC run at the reset operating point (EN and RST high, so the gate is not released) showed the same mode as a 1.4 dB peak at 1.04 MHz in V_B. It is the loop from B through MBC to PB, through MPS and MPR to A, and back to B through C2, with the A-D1 loop adding gain, and its speed is set by the capacitance of PB and B, that is by the PMOS bank and by the NMOS units on B. Damping networks (a capacitor from A to PB, a resistor in series with C2, RC snubbers, capacitors at A, B or PB), a smaller MP1 and MPA, and a level end on that cell each left the reset at least 1.5 mV short.

Attempt 1: smaller units with the delay from EN. The tool chose NMOS units of 1 um by 5 um and PMOS units of 5 um by 3 um. The reset settled within 0.044 mV on the extracted netlist, but it drew 96.8 uA at ss_cold and 1.5 V, because the delay from EN held the pull-down about 110 ns on the extracted netlist, against about 50 ns on the schematic, and PB overshot to 0.40 V against a final 0.61 V.

Attempt 2: the end of the pull-down on that netlist. A shorter delay gave 72.8 uA to 79.2 uA; no pull-down at all, 63.5 uA and a reset 0.37 mV short; a level detector typed into the extracted netlist with three load units in series and gates on VDD, 66.8 uA with the reset within 0.092 mV.

Attempt 3: units of 1 um by 6 um and 5 um by 4 um. 60.4 uA to 79.1 uA depending on the end of the pull-down, and the reset 0.17 mV to 1.02 mV short.

Attempt 4, the present cell. The level detector is built into the cell and latches: its load LD is switched by KICK, so it lets go once the pull-down ends. On the extracted netlists of the small-unit layout, one REP unit gave 79.9 uA (the detector was too slow), four gave 60.4 uA, six gave 58.4 uA and eight left the reset 0.23 mV short at sf_cold. SR1P went from 2 um to 3 um wide for sf_cold. The floating gate's bus was moved away from the switching buses (section Chosen sizes), which took the extracted squarer back to within 1.8 points of its prediction. The figures of this cell are in the sections above.

## Area

The present floorplan gives a bounding box of 96.92 um by 126.56 um, which sign-off measures as 12282 um2 (the sign-off run above), against 12163 um2 before this sizing. The devices alone have 1456 um2 of gate (1285 um2 of it in the sized units MA to MPA) and the MIM capacitors 1686 um2 of plate, 3142 um2 in all. The floorplan still places the PMOS banks, the NMOS array and the MIM array side by side, and the ten 8 um long units of LD add a column, so the bounding box did not shrink with the devices. The area row stays open until the devices are placed under the MIM array, which is the next step.

## What misses

- Area: 12282 um2 against 4000 um2 (open item dblinear:spec:area), with 3142 um2 of devices and capacitor plates. The sizing did not touch the floorplan.
- Prediction: -8.1 % at ff_hot and 1.35 V (open item dblinear:spec:prediction), in I_OUT at x = -0.5, with I_VDD 3.0 % to 5.6 % low at every corner. The tool's account is the MBC string, taken as one device of twice the length while it carries 4.5 % less (report "Prediction of pseudoexp", section Where the two part).
- The squarer reads up to 1.8 points above its prediction for the same reason, so the margin that the tool keeps is smaller in simulation than in its report; the rows hold at every corner, supply and crossing all the same.
