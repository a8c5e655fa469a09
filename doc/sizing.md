# Sizing of pseudoexp

`saaexpsizer size pseudoexp` writes the design file `design/pseudoexp.tcl` from the design point `design/pseudoexp.point`, the gm/ID tables and the prediction, and writes its report to `build/sizing/pseudoexp.md`. The design point holds I_O, the supply range, the margins asked for, the wiring of the floating gate, the unit counts, the candidate units, the capacitor rule and the switches, header and logic as they stand. The design file says that it is generated and by which command, and `make` rebuilds the netlist, the layout and the views from it. The run below wrote the design file of this commit; it took about 21 minutes on 8 processors (`saaexpsizer size pseudoexp -j 8`, 25 December 2026).

## Method

1. Every combination of the candidate NMOS unit, PMOS bank unit, MP1 and MPA unit and k1 is one candidate. The unit counts are held in their ratios: MA, MB, MF, MAC, MAX and MBC at 4, 4, 16, 4, 8 and 8 (MBC as four strings of two), MBH at 2, and MPB, MPS and MPR at 2, 8 and 4, with MP1 and MPA at 5 each and REP, the level detector of the bank-gate pull-down, at 6 bank units. Every W must lie on a width of the tables and every L within their lengths, or the tool stops on the design point.
2. C_T is the smallest total that keeps C_P/C_T at the ratio of the design point, with C_P the gate capacitance of MF from the tables at the reset point and the floating gate's wiring to nets other than A and IREF. The wiring to A adds to C1 and the wiring to IREF adds to C2, so C1 gives the k1 asked for at tt with k1 = (C1 + W_A + C_GD)/C_T, and C2 is what is left after W_B. The three wiring terms come from an extraction of the layout (`saaexpsizer wiring pseudoexp -netlist FILE`, which compares them with the design file within 10 %). C1 and C2 are drawn as square units on a 0.02 um grid.
3. The prediction solves each candidate at tt, ss_cold and ff_hot at both supplies and at the six crossings at 1.35 V, at the 11 values of x, in parallel worker processes. A candidate without headroom at any of them drops out with the path that lacks it.
4. The length of MBH is tuned, on a 0.05 um grid from half to one and a half times the length of the NMOS unit, so that the exponential error is centred over every case, with I_MBH recomputed from the tables at the solved V_B and V_IEXP. The candidate is then solved again with that length. Its area is that of the bounding box of the layout generator's plan for it (`layout::plan`), and a candidate whose plan fails drops out with the generator's message. The report gives the gate area of the sized units beside the box.
5. A candidate meets the margins when the squarer at x = +0.5 lies within 5 % less the squarer margin and every exponential error within 0.75 dB less its margin, at every case. Only such a candidate gets the transient checks of steps 6 to 9. They run after the prediction of every candidate, in ascending order of box area, and stop once a candidate meets every check and every candidate whose box is within 1 % of its box has been checked. The report marks each candidate left unchecked, and the pick never takes one. When no candidate meets every check, every candidate that meets the margins is checked.
6. The transfer bench (`benches/transfer.sp`, read as its post-run script reads it) runs on the schematic of the candidate at every case. The prediction reads a few tenths of a dB off at some corners, so MBH is centred again on these simulated curves: for each length on the grid of step 4, I_MBH is changed as the tables give it at the predicted V_B and V_IEXP, and the length kept is the one that makes the larger of the worst exponential error over 0.75 dB less its margin and the mean plus 3 sigma of the gain error at tt, 1.5 V and x = 0 over 0.6 dB less its margin the smallest. The transfer bench then runs again with that length, and the candidate must hold the squarer and exponential margins on it, or it misses.
7. The mismatch weights come from paired transients on the schematic at tt, 1.5 V and x = 0, after the specified wake-up, at the accurate tolerances. One run has a 1 mV source in the gate lead of every unit of one group, and one run has none. The sigma of I_EXP is the root sum of each weight times the group's V_T sigma, A_VT / sqrt(W L N), with A_VT of 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt). The mean gain error comes from the transfer on the schematic of step 6, and the mean plus 3 sigma must stay under 0.6 dB less the gain margin. With the counts held, the report gives the smallest NMOS and PMOS unit areas that meet the same budget, from the Lagrange condition over the two unit areas.
8. The wake-up check runs the schematic at every case with the reset held 4 us, and compares V_FG 1 us after EN, when RST falls in the specified wake-up, with V_FG at the end of the long reset. The architecture asks for 0.1 mV.
9. The injection check runs the schematic at tt and the highest supply, x = 0, after the specified wake-up, and reads V_FG, V_A and V_B 2 ns before RST falls and 20 ns after. The step of V_FG less k1 dV_A and k2 dV_B, with k1 and k2 from the MIM units and MF's gate as the schematic has them, is what SR1 injected and fed through. The architecture allows 0.4 mV.
10. The supply check runs the supply bench (`benches/supply.sp`) on the schematic at every case and takes the largest of its enabled readings: the largest 100 ns mean from EN to the release, which holds the current that charges the banks' gates at the wake-up, and the means at x = -0.5, 0 and +0.5 after it. It must stay under 60 uA less the supply margin of the design point.
11. The pick ranks the candidates in three tiers: those that meet the margins, the mismatch, the injection, the supply current and the wake-up; those that miss only the wake-up; and the rest. In the first tier the smallest box wins, areas within 1 % count as equal, and the larger margin then decides. In a lower tier the smallest shortfall wins, each shortfall counted in parts of its own limit. When the best candidate misses a margin, the mismatch, the injection or the supply current, the tool stops with its figures and writes nothing. When it misses only the wake-up, the tool writes the design and the report says so.
12. The report gives the headroom of every device on a path of the architecture's headroom table at ss_cold and the lowest supply (V_DS less V_DSAT, the least over the reset and x = -0.5 and +0.5), C_P/C_T and k1 at both MIM corners, the droop at ff_hot from the predicted leakage of SR1, the charge injection of SR1 by simulation and, for comparison, as half the channel charge of each device, and the wake-up figure of every case.

The tool sizes the level detector REP with the bank unit. The rest of the logic, the load of the detector and the switches come from the design point's fixed block.

## Chosen sizes

| device | size | reason |
|---|---|---|
| MA, MB, MF, MAC, MAX, MBC | W 0.9 um, L 3.6 um | the smallest NMOS unit offered, 3.24 um2, near the mismatch floor; with it C_P, C_T and the MIM array shrink. The units of 1 um by 4 um gave a box 26 um2 larger and, with k1 = 0.485, missed the squarer margin on the schematic (-5.19 % at ss_cold_lowc) and the supply check (60.71 uA) (candidate 8) |
| MPB, MPS, MPR, REP | W 5 um, L 4 um | the wake-up current: with the bank unit of 5 um by 3 um every candidate with the small MP1 and MPA drew 61.9 uA to 71.8 uA at ss_cold and 1.5 V on the schematic (section Supply attempts); the mismatch budget needs 10.50 um2 a unit with these NMOS units |
| MP1, MPA | W 3 um, L 8 um | the smallest unit that keeps the wake-up current under the 58 uA of the supply check (57.20 uA at ss_cold, 1.5 V on the schematic); 3 um by 10 um leaves MA without headroom at sf_cold (candidates 3, 4, 9 and 10), and 5 um by 8 um gives a box of 4038 um2 and more |
| MBH | 2 units, W 0.9 um, L 3.8 um | centred on the transfer of the schematic at every case (4.15 um on the prediction) |
| C1, C2 | 4 units of 12.18 um, 3 units of 12.64 um | k1 = 0.49 at tt with C_P/C_T = 0.120 and the wiring of the extraction counted in C1 and C2; the candidate with k1 = 0.485 read a squarer of -5.37 % at ss_cold_lowc on the schematic and missed its margin (candidate 2) |
| LD | 10 units of 0.42 um by 8 um in series, nfet_01v8, gate on KICK | the load of the level detector that ends the bank-gate pull-down (section Wake-up) |
| PDLV | 0.42 um by 0.5 um, nfet_01v8 | clears LV in power-down |
| SR1P | W 3 um, L 0.35 um | at 2 um the slow PMOS at -40 C let A run 100 mV ahead of the gate in the wake-up, in an earlier sizing; its injection stays within the allowance (report below, section Charge injection of SR1) |
| PDA, PDB, PUPB, PUD1, EN and RST inverters | L 0.5 um | at 0.15 um each gate leaked up to 66 nA at 125 C in power-down |

The margins of the design point are 0.3 % for the squarer, 0.05 dB for the exponential and for the mismatch, and 2 uA for the enabled supply current.

## Floorplan

The layout generator draws the cell from the design file (`lib/layout.tcl` with the placement in `lib/floor.tcl`, the routing in `lib/route.tcl` and the capacitor array in `lib/mim.tcl`). The NMOS block sits at the bottom in a P+ ring on VSS, and every PMOS device in one N well with its N+ ring on VDD at the top: the bank MPB, MPS, MPR and REP, MP1 and MPA, the header MH and the PMOS switches and logic. Each block holds its common-centroid arrays in columns, the series strings of MBC and LD abutted so that their inner nodes need no track, and a row of the small switches and logic gates next to the bus band between the blocks. The buses in the band run only over the span of the tracks they join; the floating gate and A take the rows nearest each other, the steady nets IREF, PB and VH the rows beside them, and the nets that switch at the release keep three rows away. Crossings between columns go on metal 2. The MIM array, four units of C1 and three of C2 in three rows, covers part of the NMOS block, the band and part of the well.

The sizing ranks the candidates by the box of this plan (`layout::plan`, with the well and the ring implant that stand out of the rings), which is the box that sign-off measures. The boxes of the run above, from its report:

| candidate | NMOS unit (um) | MP1 and MPA (um) | k1 | box on the prediction (um2) | box after MBH was centred (um2) |
|---|---|---|---|---|---|
| 1 | 0.9 by 3.6 | 3 by 8 | 0.49 | 3900 | 3899 |
| 2 | 0.9 by 3.6 | 3 by 8 | 0.485 | 3899 | 3893 |
| 3 | 0.9 by 3.6 | 3 by 10 | 0.49 | no solution (MA without headroom at sf_cold, 1.35 V) | - |
| 4 | 0.9 by 3.6 | 3 by 10 | 0.485 | no solution (MA without headroom at sf_cold, 1.35 V) | - |
| 5 | 0.9 by 3.6 | 5 by 8 | 0.49 | 4044 | not checked |
| 6 | 0.9 by 3.6 | 5 by 8 | 0.485 | 4038 | not checked |
| 7 | 1 by 4 | 3 by 8 | 0.49 | 3977 | not checked |
| 8 | 1 by 4 | 3 by 8 | 0.485 | 3925 | 3925 |
| 9 | 1 by 4 | 3 by 10 | 0.49 | no solution (MA without headroom at sf_cold, 1.35 V) | - |
| 10 | 1 by 4 | 3 by 10 | 0.485 | no solution (MA without headroom at sf_cold, 1.35 V) | - |
| 11 | 1 by 4 | 5 by 8 | 0.49 | 4274 | not checked |
| 12 | 1 by 4 | 5 by 8 | 0.485 | 4218 | not checked |

The bank unit is 5 um by 4 um in every candidate. The chosen box is 65.02 um by 59.97 um, 3899 um2. The floor, the two blocks with the band and the rings, fills the whole box; the MIM array covers 51.50 um by 44.92 um of it, 2313 um2 or 59 %. These four figures were read from `layout::plan` of the design file by a short script in this session, which is not committed; the box agrees with the report above and with sign-off's 3898.9 um2. Its units are 12.18 um and 12.64 um squares with capm's spacing and the taps of C1 and C2 beside them.

![pseudoexp](floorplan/pseudoexp.png)

The picture was drawn from the GDS that `make` builds, by `$PYTHON_EXE doc/floorplan/render.py build/gds/pseudoexp.gds doc/floorplan/pseudoexp.png 900` (KLayout in batch mode with the kit's layer properties), 25 December 2026.

Units of several fingers with shared diffusion were not drawn: every unit is still a device of its own, and only the series strings abut.

The wiring of the floating gate in the extraction of this layout (`saaexpsizer wiring pseudoexp -netlist build/signoff/dblinear/netlists/pseudoexp.spice`, on the netlist of the sign-off run below) is 77.0 fF to A, 50.4 fF to IREF and 35.4 fF to other nets, within 2 % of the design point's 78, 51 and 36 fF. Those were renewed from the extraction of the same floor sized once before with 82, 60 and 42 fF, which read 77.9, 50.9 and 35.5 fF, 5 % to 16 % less; C1 and C2 were then sized again by the run above. With the floor of the previous sizing the wiring was 141, 82 and 63 fF.

The whole sign-off run below measured the box as 3898.9 um2 against the 4000 um2 of the area row, with DRC and LVS clean and the extraction passing.

## Report of the run

The report of the run that wrote the design file follows, as the tool wrote it, apart from its title.

### Candidates

- candidate 1 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.49): MBH L 4.15 um, C1 and C2 sides 12.18 um and 12.64 um, worst squarer +3.73 % at ff_hot_highc 1.35, worst exponential -0.543 dB at ss_cold_lowc 1.35 x = 0.5, gate area 670 um2, box 65.0 um by 60.0 um (3900 um2), on the schematic worst squarer -4.43 % at ss_cold_lowc 1.35 and worst exponential -0.773 dB at ff_hot 1.35 x = -0.1, MBH L 3.8 um centred there, then worst squarer -4.43 % at ss_cold_lowc 1.35 and worst exponential +0.634 dB at ss_cold 1.5 x = -0.5, box 65.0 um by 60.0 um (3899 um2), mean plus 3 sigma of the gain error 0.509 dB (limit 0.550 dB), reset -0.001 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.249 mV, supply current up to 57.20 uA at ss_cold 1.5 V (limit 58.00 uA)
- candidate 2 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.485): MBH L 4.05 um, C1 and C2 sides 12.12 um and 12.72 um, worst squarer -2.87 % at ss_cold_lowc 1.35, worst exponential -0.551 dB at ss_cold_lowc 1.35 x = 0.5, gate area 670 um2, box 65.0 um by 60.0 um (3899 um2), on the schematic worst squarer -5.37 % at ss_cold_lowc 1.35 and worst exponential -0.796 dB at ff_hot 1.35 x = -0.1, MBH L 3.7 um centred there, then worst squarer -5.37 % at ss_cold_lowc 1.35 and worst exponential +0.687 dB at ss_cold 1.5 x = -0.5, box 56.6 um by 68.8 um (3893 um2), mean plus 3 sigma of the gain error 0.510 dB (limit 0.550 dB), reset -0.001 mV from its final gate voltage at ff_hot_highc 1.35 V, SR1 injects +0.249 mV, supply current up to 57.30 uA at ss_cold 1.5 V (limit 58.00 uA), misses on the schematic
- candidate 3 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 10, k1 0.49): no solution, sf_cold, 1.35 V, reset: path VDD, MH, MP1, MA lacks headroom (MA has V_DS 0.182 V against V_DSAT 0.203 V)
- candidate 4 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 10, k1 0.485): no solution, sf_cold, 1.35 V, reset: path VDD, MH, MP1, MA lacks headroom (MA has V_DS 0.182 V against V_DSAT 0.203 V)
- candidate 5 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 5 8, k1 0.49): MBH L 4.1 um, C1 and C2 sides 12.18 um and 12.64 um, worst squarer +3.78 % at ff_hot_highc 1.35, worst exponential -0.583 dB at ss_cold_lowc 1.35 x = 0.5, gate area 830 um2, box 61.6 um by 65.7 um (4044 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- candidate 6 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 5 8, k1 0.485): MBH L 4.0 um, C1 and C2 sides 12.12 um and 12.72 um, worst squarer -3.38 % at ss_cold_lowc 1.35, worst exponential -0.592 dB at ss_cold_lowc 1.35 x = 0.5, gate area 830 um2, box 63.4 um by 63.7 um (4038 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- candidate 7 (NMOS unit 1 4, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.49): MBH L 4.05 um, C1 and C2 sides 13.46 um and 13.94 um, worst squarer +4.10 % at ff_hot_highc 1.35, worst exponential +0.582 dB at ff_hot_highc 1.35 x = -0.5, gate area 703 um2, box 65.0 um by 61.2 um (3977 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- candidate 8 (NMOS unit 1 4, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.485): MBH L 4.0 um, C1 and C2 sides 13.4 um and 14.04 um, worst squarer +3.00 % at ff_hot_highc 1.35, worst exponential -0.593 dB at ss_cold_lowc 1.35 x = 0.5, gate area 703 um2, box 65.0 um by 60.4 um (3925 um2), on the schematic worst squarer -5.19 % at ss_cold_lowc 1.35 and worst exponential -0.795 dB at ss_cold_lowc 1.35 x = 0.0, MBH L 3.7 um centred there, then worst squarer -5.19 % at ss_cold_lowc 1.35 and worst exponential +0.715 dB at ff_hot_highc 1.35 x = -0.5, box 65.0 um by 60.4 um (3925 um2), mean plus 3 sigma of the gain error 0.534 dB (limit 0.550 dB), reset -0.003 mV from its final gate voltage at fs_hot 1.35 V, SR1 injects +0.204 mV, supply current up to 60.71 uA at ss_cold 1.5 V (limit 58.00 uA), misses on the schematic
- candidate 9 (NMOS unit 1 4, PMOS unit 5 4, MP1 and MPA 3 10, k1 0.49): no solution, sf_cold, 1.35 V, reset: path VDD, MH, MP1, MA lacks headroom (MA has V_DS 0.181 V against V_DSAT 0.202 V)
- candidate 10 (NMOS unit 1 4, PMOS unit 5 4, MP1 and MPA 3 10, k1 0.485): no solution, sf_cold, 1.35 V, reset: path VDD, MH, MP1, MA lacks headroom (MA has V_DS 0.181 V against V_DSAT 0.202 V)
- candidate 11 (NMOS unit 1 4, PMOS unit 5 4, MP1 and MPA 5 8, k1 0.49): MBH L 4.05 um, C1 and C2 sides 13.46 um and 13.94 um, worst squarer +4.08 % at ff_hot_highc 1.35, worst exponential -0.620 dB at ss_cold_lowc 1.35 x = 0.5, gate area 863 um2, box 61.6 um by 69.4 um (4274 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- candidate 12 (NMOS unit 1 4, PMOS unit 5 4, MP1 and MPA 5 8, k1 0.485): MBH L 3.95 um, C1 and C2 sides 13.4 um and 14.04 um, worst squarer -3.40 % at ss_cold_lowc 1.35, worst exponential -0.632 dB at ss_cold_lowc 1.35 x = 0.5, gate area 863 um2, box 64.6 um by 65.3 um (4218 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- chosen: candidate 1 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.49)

### Predicted transfer figures of the chosen candidate

| corner | VDD (V) | squarer at x = +0.5 (%) | exponential, least (dB) | exponential, greatest (dB) |
|---|---|---|---|---|
| tt | 1.35 | +0.75 | -0.172 | +0.716 |
| tt | 1.5 | +1.48 | -0.115 | +0.803 |
| ss_cold | 1.35 | +0.98 | -0.167 | +0.870 |
| ss_cold | 1.5 | +1.64 | -0.119 | +0.966 |
| ff_hot | 1.35 | +0.62 | -0.170 | +0.609 |
| ff_hot | 1.5 | +0.87 | -0.143 | +0.665 |
| sf_cold | 1.35 | +0.18 | -0.205 | +0.759 |
| sf_hot | 1.35 | +1.28 | -0.150 | +0.595 |
| fs_cold | 1.35 | +1.12 | -0.133 | +0.945 |
| fs_hot | 1.35 | +3.67 | +0.012 | +0.812 |
| ff_hot_highc | 1.35 | +3.73 | +0.018 | +0.913 |
| ss_cold_lowc | 1.35 | -1.90 | -0.346 | +0.557 |

### Mismatch

| group | change of I_EXP for +1 mV in its gate (%) |
|---|---|
| MA | -0.000 |
| MB | -0.600 |
| MF | -0.604 |
| MAC | +0.000 |
| MAX | +0.616 |
| MBH | +0.301 |
| MBC | +0.306 |
| MPB | +0.317 |
| MPS | -0.630 |
| MPR | +0.314 |
| MP1 | -0.024 |
| MPA | +0.025 |

The weights give a sigma of I_EXP of 1.647 % (0.1419 dB) with the chosen units. The transfer bench on the schematic puts the mean gain error at x = 0 at -0.083 dB (tt, 1.5 V), so the mean plus 3 sigma is 0.509 dB against 0.550 dB (the limit of 0.6 dB less the margin). With the unit counts held, that budget is met by NMOS units of at least 3.49 um2 and PMOS bank units of at least 10.50 um2.

### Transfer on the schematic

The transfer bench on the schematic, at every case, before and after MBH was centred on it (L 4.15 um from the prediction, 3.8 um on the schematic):

| corner | VDD (V) | squarer before (%) | exponential before (dB) | squarer after (%) | exponential after (dB) |
|---|---|---|---|---|---|
| tt | 1.35 | -1.97 | -0.552 to -0.121 | -1.97 | -0.339 to +0.423 |
| tt | 1.5 | -0.98 | -0.478 to -0.031 | -0.98 | -0.265 to +0.513 |
| ss_cold | 1.35 | -1.73 | -0.531 to +0.032 | -1.73 | -0.333 to +0.532 |
| ss_cold | 1.5 | -0.67 | -0.459 to +0.134 | -0.67 | -0.260 to +0.634 |
| ff_hot | 1.35 | -3.17 | -0.773 to -0.308 | -3.17 | -0.404 to +0.286 |
| ff_hot | 1.5 | -2.64 | -0.723 to -0.247 | -2.64 | -0.358 to +0.348 |
| sf_cold | 1.35 | -1.95 | -0.538 to -0.037 | -1.95 | -0.336 to +0.475 |
| sf_hot | 1.35 | -1.47 | -0.646 to -0.264 | -1.47 | -0.317 to +0.319 |
| fs_cold | 1.35 | -2.77 | -0.575 to +0.040 | -2.77 | -0.374 to +0.545 |
| fs_hot | 1.35 | -1.17 | -0.572 to -0.163 | -1.17 | -0.282 to +0.410 |
| ff_hot_highc | 1.35 | +0.15 | -0.423 to +0.012 | +0.15 | -0.198 to +0.586 |
| ss_cold_lowc | 1.35 | -4.43 | -0.710 to -0.285 | -4.43 | -0.504 to +0.233 |

### Headroom at ss_cold, 1.35 V

| path | device | V_DS (V) | V_DSAT (V) | margin (V) |
|---|---|---|---|---|
| VDD, MH, MPS, node A, MF | MPS | 0.535 | 0.200 | +0.335 |
| VDD, MH, MPS, node A, MF | MF | 0.587 | 0.141 | +0.445 |
| VDD, MH, MPB, MBC | MBC | 0.400 | 0.218 | +0.182 |
| VDD, MH, MP1, MA | MA | 0.258 | 0.211 | +0.047 |
| VDD, MH, MPR, SWG | MPR | 0.425 | 0.200 | +0.225 |
| VDD, MH, MPA, node A | MPA | 0.535 | 0.293 | +0.242 |
| IEXP, MAX and MBH | MAX | 0.436 | 0.211 | +0.225 |
| IEXP, MAX and MBH | MBH | 0.436 | 0.212 | +0.224 |
| IOUT, MAC | MAC | 0.258 | 0.211 | +0.047 |

### Floating gate

C1 = 1.216 pF and C2 = 0.982 pF at the nominal MIM corner, and the wiring of the floating gate adds 78 fF to C1 and 51 fF to C2. C_P = 0.317 pF (gate of MF from the tables and 36 fF of wiring to other nets), C_P/C_T = 0.120. k1 = 0.4903 at tt; with every MIM unit 11.5 % high or low it moves to 0.4951 and 0.4828.

### Droop at ff_hot

| VDD (V) | x | leakage out of FG (pA) | change of V_FG in 100 us (mV) | change of I_EXP (%) |
|---|---|---|---|---|
| 1.35 | -0.5 | 1.5 | -0.058 | +0.035 |
| 1.35 | +0.0 | 2.5 | -0.095 | +0.057 |
| 1.35 | +0.5 | 3.4 | -0.128 | +0.077 |
| 1.5 | -0.5 | 0.2 | -0.006 | +0.003 |
| 1.5 | +0.0 | 0.2 | -0.007 | +0.004 |
| 1.5 | +0.5 | 0.2 | -0.009 | +0.006 |

### Charge injection of SR1

By simulation of the schematic at tt, 1.5 V and x = 0 after the specified wake-up, SR1 leaves +0.62 fC on the floating gate as it opens (V_FG from 2 ns before RST falls to 20 ns after, less k1 dV_A and k2 dV_B): +0.249 mV on the schematic's C_T of 2.478 pF and +0.234 mV on the C_T of 2.644 pF with the wiring. The allowance of the architecture is 0.4 mV, and the check holds the schematic's figure, the larger of the two, to it. Half the channel charge of SR1N and SR1P, from the gate capacitance of the tables at the reset point, would give +1.77 fC, +0.671 mV; that first-order figure takes no account of the share that goes to A, whose impedance is far below that of the floating gate, and is given for comparison only.

### Wake-up

V_FG 1 us after EN, when RST falls in the specified wake-up, against V_FG after a reset held 4 us, on the schematic:

| corner | VDD (V) | V_FG short of its final value (mV) |
|---|---|---|
| tt | 1.35 | -0.000 |
| tt | 1.5 | -0.000 |
| ss_cold | 1.35 | +0.000 |
| ss_cold | 1.5 | +0.000 |
| ff_hot | 1.35 | -0.000 |
| ff_hot | 1.5 | -0.000 |
| sf_cold | 1.35 | -0.000 |
| sf_hot | 1.35 | -0.000 |
| fs_cold | 1.35 | -0.000 |
| fs_hot | 1.35 | -0.000 |
| ff_hot_highc | 1.35 | -0.001 |
| ss_cold_lowc | 1.35 | -0.000 |

The reset settles within 0.1 mV before RST falls at every case (worst -0.001 mV at ff_hot_highc, 1.35 V).

## Second figures for the report

- Charge injection: the tool reads the step 20 ns after release. On the previous sizing's cell, a deck typed out from the same bench and read at 10, 20 and 50 ns after release gave 0.199 mV each time, so the reading does not depend on the moment once SR1 is off; at 100 ns and 150 ns, when A has moved by about 100 mV, the split into k1 dV_A and k2 dV_B no longer holds. That comparison was not run again on this cell. Half the channel charge, the usual first-order estimate, gives 2.8 times the simulated charge here (report above); `tests/size.test` checks the arithmetic of the split against a hand calculation, with A and B in both orders.
- Supply current: the sizing reads the supply bench as its post-run script does; `tests/size.test` runs both on one made-up waveform and compares them. The sign-off run below read 58.25 uA at ss_cold and 1.5 V on the extracted netlist against 57.20 uA on the schematic in the sizing.
- Wake-up: the check on the schematic (report above) and on the extracted netlist (section Wake-up) agree within 0.002 mV at every case.
- Wiring: the floating gate's wiring that the design point assumes (78, 51 and 36 fF) against the extraction of this layout: 77.0, 50.4 and 35.4 fF.

## Predicted against simulated

The simulated figures come from the whole `signoff run signoff/dblinear.toml` on the extracted netlist of this design, run on 25 December 2026 in the session that wrote the design file. Each row gives the prediction of the report (with MBH at the 3.8 um centred on the schematic), the schematic's transfer from the report, and the extracted netlist.

| corner | VDD (V) | squarer, predicted (%) | squarer, schematic (%) | squarer, extracted (%) | exponential, schematic (dB) | exponential, extracted (dB) |
|---|---|---|---|---|---|---|
| tt | 1.35 | +0.75 | -1.97 | -2.82 | -0.339 to +0.423 | -0.393 to +0.364 |
| tt | 1.5 | +1.48 | -0.98 | -1.78 | -0.265 to +0.513 | -0.314 to +0.455 |
| ss_cold | 1.35 | +0.98 | -1.73 | -2.82 | -0.333 to +0.532 | -0.402 to +0.465 |
| ss_cold | 1.5 | +1.64 | -0.67 | -1.76 | -0.260 to +0.634 | -0.328 to +0.568 |
| ff_hot | 1.35 | +0.62 | -3.17 | -3.66 | -0.404 to +0.286 | -0.437 to +0.242 |
| ff_hot | 1.5 | +0.87 | -2.64 | -3.08 | -0.358 to +0.348 | -0.387 to +0.306 |

The extracted squarer now sits 3.3 to 4.3 points below its prediction, and 0.4 to 1.1 points below the schematic; with the previous floor it sat up to 1.8 points above the prediction. The prediction reads I_OUT high as well (open item dblinear:spec:prediction), and the tool's margins on the prediction do not cover that, which is why the sizing holds them again on the schematic. The exponential, centred by MBH on the schematic, moves by less than 0.07 dB with the extraction.

The same run met every other row of the specification at every corner and supply except the prediction: area 3898.9 um2, settling (worst 0.424 us at ff_hot, 1.35 V), supply_enabled (worst 58.25 uA at ss_cold, 1.5 V, during the reset), supply_powerdown (worst 51.48 nA at ff_hot, 1.5 V), droop (worst 0.189 % at ff_hot, 1.35 V) and gain_mismatch (the 30 samples at tt span -0.581 dB to +0.296 dB as mean minus and plus 3 sigma, within 0.6 dB). DRC and LVS were clean, and all four faults were caught: fg_short by LVS, cut_spacing by DRC, sigma_ratio by the exponential row and coupling_cap_small by the squarer row. The prediction row read -15.3 % at ff_hot, 1.35 V, in I_OUT at x = -0.5.

The mismatch row has less room than with the previous floor: -0.581 dB against -0.559 dB on the low side. The sizing's budget on the schematic gave 0.509 dB; the extracted mean sits lower.

## Crossings

The transfer, wake and supply benches ran once at the six crossings on the extracted netlist, outside CI, with `signoff sim signoff/crossings.toml transfer wake supply --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc --at vdd=1.35`, on 25 December 2026 in the session that wrote the design file:

| crossing | squarer (%) | exponential (dB) | settling, worst (us) | droop, worst (%) | supply enabled, worst (uA) | supply in power-down (nA) |
|---|---|---|---|---|---|---|
| sf_cold | -3.15 | -0.412 to +0.407 | 0.457 | 0.005 | 54.98 | 0.06 |
| sf_hot | -2.18 | -0.361 to +0.264 | 0.397 | 0.157 | 51.86 | 3.79 |
| fs_cold | -3.62 | -0.427 to +0.488 | 0.402 | 0.013 | 52.53 | 0.07 |
| fs_hot | -1.69 | -0.314 to +0.361 | 0.420 | 0.227 | 52.42 | 67.19 |
| ff_hot_highc | -0.41 | -0.233 to +0.532 | 0.385 | 0.146 | 52.67 | 44.68 |
| ss_cold_lowc | -5.65 | -0.582 to +0.173 | 0.447 | 0.013 | 53.19 | 0.06 |

The squarer misses at ss_cold_lowc, -5.65 % against 5 %, and every other row holds at every crossing. Open item release1:crossings stands again with that figure. The schematic read -4.43 % there in the sizing and the prediction -1.90 %. On the schematic, k1 = 0.485 read 0.94 points lower than 0.49 at ss_cold_lowc (candidates 1 and 2), so a k1 of 0.495 would bring the squarer to about -4.7 % there and +0.5 % at ff_hot_highc. The tool first holds the squarer margin on the prediction, which reads 2.5 to 3.6 points high at the crossings, and would drop that candidate at about +4.8 % predicted at ff_hot_highc against its 4.7 %; it was not tried in this session.

## Wake-up

When EN rises, ENB falls, LV is low (PDLV held it there in power-down), and the NOR raises KICK. KICK turns on KPB, which pulls the gate line PB of the bank down, and the load LD on LV. As PB falls, the six REP units, whose gates are on PB and whose sources are on VH, carry more and more current. Once they carry more than LD, LV rises, the NOR drops KICK, the pull-down ends and LD lets go, so LV stays at VH with no current through REP. The pull-down thus ends on the level of PB at every corner, not after a delay that is too short at one corner and too long at another.

The tool's wake-up check on the schematic is in the report above (worst -0.001 mV at ff_hot_highc, 1.35 V). The same check on the extracted netlist of the sign-off run (`tclsh benches/wake_extracted.tcl build/signoff/dblinear/netlists/pseudoexp.spice 8`, run in the same session) gave:

| corner | VDD (V) | V_FG short of its final value (mV) |
|---|---|---|
| tt | 1.35 | -0.001 |
| tt | 1.5 | -0.001 |
| ss_cold | 1.35 | -0.001 |
| ss_cold | 1.5 | -0.001 |
| ff_hot | 1.35 | -0.000 |
| ff_hot | 1.5 | -0.000 |
| sf_cold | 1.35 | -0.001 |
| sf_hot | 1.35 | -0.001 |
| fs_cold | 1.35 | -0.001 |
| fs_hot | 1.35 | +0.000 |
| ff_hot_highc | 1.35 | -0.002 |
| ss_cold_lowc | 1.35 | -0.001 |

The reset settles within 0.1 mV of its final gate voltage before RST falls at every corner and crossing, on the schematic and on the extracted netlist, and the enabled supply current, the reset included, reaches at most 58.25 uA (ss_cold, 1.5 V) against the 60 uA of supply_enabled.

## Wake-up attempts

The design of the previous sizing (NMOS units of 1 um by 8 um, PMOS units of 7 um by 5 um, the pull-down ended by a delay from EN) settled the reset only to within 2.0 mV (sf_hot, 1.35 V). Analysis and four attempts, all run in the sessions of the sizing, led to the present cell.

Analysis. On the schematic of that cell at sf_hot and 1.35 V, V_FG rang after EN with a period of about 0.85 us and fell by a factor of about 11.5 each half period: a pole pair near 1.2 MHz to 1.5 MHz with a damping of about 0.6. An AC run at the reset operating point (EN and RST high, so the gate is not released) showed the same mode as a 1.4 dB peak at 1.04 MHz in V_B. It is the loop from B through MBC to PB, through MPS and MPR to A, and back to B through C2, with the A-D1 loop adding gain, and its speed is set by the capacitance of PB and B, that is by the PMOS bank and by the NMOS units on B. Damping networks (a capacitor from A to PB, a resistor in series with C2, RC snubbers, capacitors at A, B or PB), a smaller MP1 and MPA, and a level end on that cell each left the reset at least 1.5 mV short.

Attempt 1: smaller units with the delay from EN. The tool chose NMOS units of 1 um by 5 um and PMOS units of 5 um by 3 um. The reset settled within 0.044 mV on the extracted netlist, but it drew 96.8 uA at ss_cold and 1.5 V, because the delay from EN held the pull-down about 110 ns on the extracted netlist, against about 50 ns on the schematic, and PB overshot to 0.40 V against a final 0.61 V.

Attempt 2: the end of the pull-down on that netlist. A shorter delay gave 72.8 uA to 79.2 uA; no pull-down at all, 63.5 uA and a reset 0.37 mV short; a level detector typed into the extracted netlist with three load units in series and gates on VDD, 66.8 uA with the reset within 0.092 mV.

Attempt 3: units of 1 um by 6 um and 5 um by 4 um. 60.4 uA to 79.1 uA depending on the end of the pull-down, and the reset 0.17 mV to 1.02 mV short.

Attempt 4, the level detector of the present cell, first drawn on the previous floor. The level detector is built into the cell and latches: its load LD is switched by KICK, so it lets go once the pull-down ends. On the extracted netlists of the small-unit layout, one REP unit gave 79.9 uA (the detector was too slow), four gave 60.4 uA, six gave 58.4 uA and eight left the reset 0.23 mV short at sf_cold. SR1P went from 2 um to 3 um wide for sf_cold. On that floor the floating gate's bus was moved away from the switching buses, which took the extracted squarer back to within 1.8 points of its prediction; the compact floor keeps the switching buses three rows away (section Floorplan). The present cell keeps the detector, and its figures are in the sections above.

## Supply attempts

The first sizing of the compact floor offered NMOS units down to 0.9 um by 3.6 um, bank units of 5 um by 3 um and 5 um by 4 um, and MP1 and MPA of 3 um by 4 um, 3 um by 6 um and 9.2 um by 9.2 um, tuned MBH on the prediction only, and checked the mismatch, the wake-up and the injection. It chose NMOS units of 0.9 um by 3.6 um, bank units of 5 um by 4 um and MP1 and MPA of 3 um by 4 um, with a box of 3553 um2. The whole sign-off run of that cell, with the wiring of the previous floor, met the area, DRC and LVS, but missed the exponential (-0.94 dB at ff_hot, 1.35 V), gain_mismatch (-0.93 dB) and supply_enabled (63.8 uA at ss_cold, 1.5 V). MBH centred on the schematic (Method, step 6) answers the first two. The largest reading is the 100 ns mean in the wake-up: on the schematic the current into VDD rises to about 64 uA 170 ns after EN, while the bank gate is pulled down, and stands at 52.5 uA for the rest of the reset.

Attempt 1: the supply check. The sizing now runs the supply bench on the schematic at every case (Method, step 10), with a margin of 2 uA. A run with bank units of 5 um by 3 um, those of 5 um by 4 um having read 59.82 uA on the schematic with the smallest NMOS unit, found every candidate with MP1 and MPA of 3 um by 4 um or 3 um by 6 um at 61.9 uA to 71.8 uA, and chose MP1 and MPA of 9.2 um by 9.2 um with a box of 4838 um2, past the area row. Its report was not committed; its figures are those of this paragraph.

Attempt 2: more gate capacitance on PB and D1. The peak falls as PB and D1 carry more gate capacitance, the pull-down and the mirror then moving more slowly. Single runs of the supply bench on the schematic at ss_cold and 1.5 V, with bank units of 5 um by 4 um and the NMOS unit of 0.9 um by 3.6 um, read 60.4, 59.5, 57.8, 55.8 and 56.1 uA with MP1 and MPA of 3 by 4, 3 by 6, 3 by 8, 3 by 10 and 5 by 8 um, and 53.3 uA with 9.2 by 9.2 um. The design point now offers the first of these that meet the check, and the sizing above chose 3 um by 8 um: 57.20 uA on the schematic and 58.25 uA on the extracted netlist, with a box of 3899 um2.

A circuit that limits the pull-down current of PB, rather than capacitance that slows it, would give the area back; it was not tried.

## Area

The compact floor gives a bounding box of 65.02 um by 59.97 um, which sign-off measures as 3898.9 um2 (the sign-off run above) against 4000 um2, down from 12282 um2 with the previous floor and sizing. The sized units MA to MPA have 670 um2 of gate and the MIM capacitors 1073 um2 of plate. The aim of 3500 um2 was not reached: the wake-up current asks for MP1 and MPA of 3 um by 8 um instead of 3 um by 4 um (section Supply attempts), which widens the well, and the NMOS block leaves room on its right beside the capacitor array (picture above).

## What misses

- Prediction: -15.3 % at ff_hot and 1.35 V (open item dblinear:spec:prediction), in I_OUT at x = -0.5, with I_VDD 6.6 % low there. The account made on the previous cell (the MBC string taken as one device of twice the length while it carries 4.5 % less) has not been redone for these units.
- Crossings: the squarer reads -5.65 % at ss_cold_lowc and 1.35 V on the extracted netlist (open item release1:crossings), section Crossings.
- The squarer reads 3.3 to 4.3 points below its prediction at the main corners, so the tool's margin on the prediction is not the margin of the cell; the sizing holds the margins on the schematic as well, and the extraction takes another 0.4 to 1.1 points.
- The mismatch row keeps 0.019 dB on the low side (-0.581 dB), less than the 0.041 dB of the previous cell.
- The enabled supply current keeps 1.75 uA (58.25 uA at ss_cold, 1.5 V), and the wake-up's peak sets it.
