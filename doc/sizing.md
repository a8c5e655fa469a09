# Sizing of pseudoexp

`saaexpsizer size pseudoexp` writes the design file `design/pseudoexp.tcl` from the design point `design/pseudoexp.point`, the gm/ID tables and the prediction, and writes its report to `build/sizing/pseudoexp.md`. The design point holds I_O, the supply range and the enabled supply row, the margins asked for, the wiring of the floating gate and its couplings to the nets that move, the unit counts, the inversion target of each sized role, the values of k1 to try, the capacitor rule and the switches, header and logic as they stand. The design file says that it is generated and by which command, and `make` rebuilds the netlist, the layout and the views from it. `saaexpsizer flow pseudoexp` (`make size`) runs the same sizing and then closes it on the extraction of the drawn cell (section Flow closed on the extraction). The flow run of section Report of the run wrote the design file of this commit in 22.1 min with two jobs.

## Method

1. The units of each role come from the design point's inversion target at its I_O (section Units from the inversion level), or from a list of candidates where the point gives one. Every combination of the NMOS unit, PMOS bank unit, MP1 and MPA unit and k1 is one candidate. The unit counts are held in their ratios: MA, MB, MF, MAC, MAX and MBC at 4, 4, 16, 4, 8 and 8 (MBC as four strings of two), MBH at 2, and MPB, MPS and MPR at 2, 8 and 4, with MP1 and MPA at 5 each and REP, the level detector of the bank-gate pull-down, at 6 bank units. Every W must lie on a width of the tables and every L within their lengths, or the tool stops on the design point.
2. C_T is the smallest total that keeps C_P/C_T at the ratio of the design point, with C_P the gate capacitance of MF from the tables at the reset point and the floating gate's wiring to nets other than A and IREF. The wiring to A adds to C1 and the wiring to IREF adds to C2, so C1 gives the k1 asked for at the nominal case of step 6 with k1 = (C1 + W_A + C_GD)/C_T, and C2 is what is left after W_B. The three wiring terms and the couplings (the part of the wiring to other nets that lies on each net which moves at the release or with x) come from an extraction of the layout. `saaexpsizer wiring pseudoexp -netlist FILE -check` compares them with the design file and fails when one stands more than 10 % off. When the sizing chooses a new floor, they are renewed from its extraction and the sizing is run again (section Prediction and wiring attempts). C1 and C2 are drawn as square units on a 0.02 um grid.
3. The prediction solves each candidate at tt, ss_cold and ff_hot at both supplies of the design point and at the six crossings at its lowest supply, at the 11 values of x, in parallel worker processes. A candidate without headroom at any of them drops out with the path that lacks it. The prediction takes every device at its own V_SB, solves each MBC string as two units with their middle node, and carries the couplings of step 2 (report "Prediction of pseudoexp", section Equations).
4. MBH takes the width of the NMOS unit, and its length is tuned, on a 0.05 um grid from half to one and a half times the length of the NMOS unit, so that the exponential error is centred over every case, with I_MBH recomputed from the tables at the solved V_B and V_IEXP. The candidate is then solved again with that length. Its area is that of the bounding box of the layout generator's plan for it (`layout::plan`), and a candidate whose plan fails drops out with the generator's message. The report gives the gate area of the sized units beside the box.
5. A candidate meets the margins when the squarer at x = +0.5 lies within 5 % less the squarer margin and every exponential error within 0.75 dB less its margin, at every case. Only such a candidate gets the transient checks of steps 6 to 9. They run after the prediction of every candidate, in ascending order of box area, and stop once a candidate meets every check and every candidate whose box is within 1 % of its box has been checked. The report marks each candidate left unchecked, and the pick never takes one. When no candidate meets every check, every candidate that meets the margins is checked.
6. The transfer bench (`benches/transfer.sp`, read as its post-run script reads it) runs on the schematic of the candidate at every case. The schematic carries none of the floating gate's wiring, and its exponential parts from the prediction by up to 0.14 dB at some cases (sf_cold in the report below), so MBH is centred again on these simulated curves. For each length on the grid of step 4, I_MBH is changed as the tables give it at the predicted V_B and V_IEXP, and the length kept is the one that makes the larger of the worst exponential error over 0.75 dB less its margin and the mean plus 3 sigma of the gain error at the nominal case and x = 0 over 0.6 dB less its margin the smallest. The nominal case is tt at the highest supply of the design point, where the specification's table puts its typical corner. The transfer bench then runs again with that length, and the candidate must hold the squarer and exponential margins on it, or it misses.
7. The mismatch weights come from paired transients on the schematic at each corner of the mismatch row (tt and ff_hot at the highest supply, ss_cold at the lowest) and x = 0, after the specified wake-up, at the accurate tolerances. One run has a 1 mV source in the gate lead of every unit of one group, and one run has none. The sigma of I_EXP is the root sum of each weight times the group's V_T sigma, A_VT / sqrt(W L N), with A_VT of 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt). The mean gain error at each corner comes from the transfer on the schematic of step 6, plus the offset of the last extraction from the schematic at that corner (the `mean_offset` line of the design point, which the flow writes; zero where the line is missing), and the farther edge of the band, mean plus or minus 3 sigma, must stay under 0.6 dB less the gain margin at every corner. MBH is centred in step 6 with the sigma of the nominal case alone, because the weights of the other corners are taken after it. With the counts held, the report gives the smallest NMOS and PMOS unit areas that meet the same budget, from the Lagrange condition over the two unit areas.
8. The wake-up check runs the schematic at every case with the reset held 4 us, and reads V_FG and V_IREF 1 us after EN, when RST falls in the specified wake-up, and at the end of the long reset. A release before the loop has settled leaves a charge of (1 - k1) dV_FG - k2 dV_IREF over C_T on the floating gate, with k1 and k2 as in step 9, and that charge must stay within the 0.1 mV that the architecture asks for. The gate's distance alone misses the part of IREF: at 5 uA the gate stood 0.05 mV from its settled value at sf_hot while IREF stood 6.1 mV low, which left 2.3 mV and moved the squarer by 7 points (report "Sizing of pseudoexp", section Other reference currents).
9. The injection check runs the schematic at the nominal case, x = 0, after the specified wake-up, and reads V_FG, V_A and V_B 2 ns before RST falls and 20 ns after. The step of V_FG less k1 dV_A and k2 dV_B, with k1 and k2 from the MIM units and MF's gate as the schematic has them, is what SR1 injected and fed through. The architecture allows 0.4 mV.
10. The supply check runs the supply bench (`benches/supply.sp`) on the schematic at every case and takes the largest of its enabled readings: the largest 100 ns mean from EN to the release, which holds the current that charges the banks' gates at the wake-up, and the means at x = -0.5, 0 and +0.5 after it. It must stay under 60 uA less the supply margin of the design point.
11. The pick ranks the candidates in three tiers: those that meet the margins, the mismatch, the injection, the supply current and the wake-up; those that miss only the wake-up; and the rest. In the first tier the smallest box wins, areas within 1 % count as equal, and the larger margin then decides. In a lower tier the smallest shortfall wins, each shortfall counted in parts of its own limit. When the best candidate misses a margin, the mismatch, the injection or the supply current, the tool stops with its figures and writes nothing. When it misses only the wake-up, the tool writes the design and the report says so.
12. The report gives the headroom of every device on a path of the architecture's headroom table at ss_cold and the lowest supply (V_DS less V_DSAT, the least over the reset and x = -0.5 and +0.5), C_P/C_T and k1 at both MIM corners, the droop at ff_hot from the predicted leakage of SR1, the charge injection of SR1 by simulation and, for comparison, as half the channel charge of each device, and the wake-up figure of every case.

The tool sizes the level detector REP with the bank unit. The rest of the logic, the load of the detector and the switches come from the design point's fixed block. A candidate that misses only the mismatch row ranks in the first tier when the design point holds that row open (`open gain_mismatch`), as it does while the row stands in `signoff/pending`, and the report gives its band at each corner.

The flow (`saaexpsizer flow pseudoexp`) continues from the chosen candidate, whose units and k1 it holds:

13. MBH is centred on the prediction of the sized cell, which carries the design point's wiring, over the rows that MBH moves, and the grid of the passes is five lengths 0.05 um apart around that length. MBH is drawn in a slot of the longest (`param mbh_slot_l`), so that its length moves no other device (`tests/flow.test`, flow-slot: 3.9 um and 4.1 um in a 4.1 um slot leave every other device in place, and without the slot 3.9 um gives another floor).
14. Each pass draws the cell in a copy of the tree, extracts it and runs the transfer bench on the extraction at tt, ss_cold and ff_hot at both supplies. The wiring and coupling lines are renewed from the extraction, and the predicted rows (the squarer and the exponential at every case, and the gain error at x = 0 at the row's corners) are solved with the old and the renewed wiring on the drawn sizes. MBH is centred on the extracted transfer: the length kept is the one of the grid that keeps the exponential within its margin at every extracted case and, among those, makes the larger of the exponential and of each band (extracted mean at x = 0 and 3 sigma of that corner's weights) over its limit less margin the smallest. The drawn length is kept while no other betters it by more than 0.02 of a limit, so a flat score does not make two neighbouring lengths alternate. The next pass holds k1 with the renewed wiring.
15. The flow has converged when the renewed wiring moves every predicted row by less than a tenth of its margin and the centred length is the drawn one. It stops after three passes, or when a length comes back after a pass whose renewed wiring had settled (moved every row by less than a tenth of its margin), with the figures of each pass, and writes nothing. The first pass's wiring, renewed from the design point's guess, can move the centre by a step on its own, so a length that comes back after it takes another pass (`tests/flow.test`, flow-loop-back). The cell of the last pass, as drawn, is written with the wiring of its own extraction, once its extracted squarer and exponential hold their margins. The flow then runs that cell's transfer on the schematic at the row's corners and writes the extraction's offset from it into the design point (`mean_offset`), and takes the gain error at x = 0 apart by cause at those corners.

## Units from the inversion level

The design point gives each sized role a target instead of a list of units: `inversion ROLE gm_id LOW HIGH area MIN offer COUNT`. The currents of one unit follow from I_O and the unit counts. The NMOS unit carries least in MA at x = -0.5 (I_O/64 with four units) and most in MF, MB and MA during the reset (I_O/4), the bank unit carries I_O/4 in MPB, MPS and MPR alike, and MP1 and MPA carry I_OUT, from I_O/80 to I_O/5 a unit. At every corner of the tables and V_DS = 0.45 V, gm/ID at the least current must stay at or under HIGH, which keeps MA in the square law at x = -0.5, and gm/ID at the greatest current at or over LOW, which keeps V_DSAT within the headroom of the reset at the lowest supply. sf_cold sets the high end and fs_hot the low end for every unit of the present window. MIN is the floor that mismatch sets for the NMOS unit (3.17 um2) and that the wake-up current sets for the bank (20 um2) and for MP1 and MPA (24 um2), whose gate on PB and D1 no inversion level sees.

For each width of the tables the tool takes the least L on a 0.1 um grid that holds HIGH and MIN, found by halving because gm/ID at a fixed current falls as L grows, and looks the greatest current up at that L alone. A width whose unit then falls under LOW, whose lengths carry no bulk axis in the tables, or whose current lies outside a table drops out with its reason. The units that remain are offered in order of area, COUNT of them. MBH takes the NMOS unit's width, so that its length stays near the unit's and it tracks MB over the corners. The report lists every width. With the design point's windows (4.5 to 21.5 1/V for the NMOS unit, 4.5 to 8.5 1/V for the bank, 2.5 to 16 1/V for MP1 and MPA), `saaexpsizer size` offers these units, from `units::report` on the committed tables:

| I_O | NMOS unit (W by L, um) | bank unit | MP1 and MPA |
|---|---|---|---|
| 5 uA | 0.9 by 6.9, 1 by 7.7 | 5 by 7.9 | 2 by 12 |
| 10 uA | 0.9 by 3.6, 1 by 3.9 | 5 by 4 | 3 by 8, 5 by 11.7 |
| 20 uA | 1.5 by 3.2, 2 by 4.3 | 7 by 3 | 5 by 5.9 |

At 10 uA the first units of each role are those of the present cell, which the lists of the previous design point gave by hand. At 20 uA the NMOS unit needs a width of 1.5 um, which the tables now carry, and at 5 uA the bank unit grows to 5 um by 7.9 um, because a 3 um wide unit that holds the area falls to 4.4 1/V at fs_hot. A point at an I_O other than 10 uA states its enabled supply row (`supply_limit`), at most 60 uA times I_O / 10 uA, and the reset current of the branches, 5.5 I_O, with the supply margin must fit under it before the sizing starts. `tests/units.test` holds the choice: the unit currents, one gm/ID against the text table read by hand, both ends of the window and the area just inside and just past the figures of one unit, the worst corner and the offer in both orders, two roles in both orders, a window that no unit reaches and garbled lines.

## Chosen sizes

| device | size | reason |
|---|---|---|
| MA, MB, MF, MAC, MAX, MBC | W 0.9 um, L 3.6 um | the least-area unit that the inversion target offers, 3.24 um2, near the mismatch floor, with which C_P, C_T and the MIM array shrink. The unit of 1 um by 3.9 um gave a box of 3899 um2 and drew 60.27 uA and 60.41 uA in the supply check with k1 = 0.5 and 0.495 (candidates 7 and 8) |
| MPB, MPS, MPR, REP | W 5 um, L 4 um | the wake-up current: with the bank unit of 5 um by 3 um every candidate with the small MP1 and MPA drew 61.9 uA to 71.8 uA at ss_cold and 1.5 V on the schematic (section Supply attempts). The mismatch budget needs only 9.12 um2 a unit with these NMOS units |
| MP1, MPA | W 3 um, L 8 um | the least-area unit that the inversion target and the wake-up floor of 24 um2 offer, which keeps the wake-up current under the 58 uA of the supply check (57.22 uA at ss_cold, 1.5 V on the schematic). The other unit offered, 5 um by 11.7 um, gives a box of 4419 um2 and more (candidates 4 to 6 and 10 to 12) |
| MBH | 2 units, W 0.9 um, L 3.85 um, in a slot of 3.95 um | centred by the flow on the extracted transfer over the exponential and the mismatch band at its three corners (section Flow closed on the extraction). The sizing had centred it at 4.0 um on the schematic, whose mean at x = 0 lies about 0.11 dB to 0.13 dB above the extraction's (the design point's `mean_offset`) |
| C1, C2 | 4 units of 12.42 um, 3 units of 12.58 um | C1 grew by one grid step in the flow's second pass, which held k1 with the renewed wiring. At 12.4 um, k1 = 0.5001 at tt (0.5050 and 0.4925 at the MIM corners) with C_P/C_T = 0.120 and the wiring of the extraction counted in C1 and C2. With the same units, k1 = 0.495 predicted a squarer of -4.73 % at ss_cold_lowc and k1 = 0.49 one of -5.59 %, both outside the 4.7 % that the margin leaves (candidates 2 and 3) |
| LD | 10 units of 0.42 um by 8 um in series, nfet_01v8, gate on KICK | the load of the level detector that ends the bank-gate pull-down (section Wake-up) |
| PDLV | 0.42 um by 0.5 um, nfet_01v8 | clears LV in power-down |
| SR1P | W 3 um, L 0.35 um | at 2 um the slow PMOS at -40 C let A run 100 mV ahead of the gate in the wake-up, in an earlier sizing. Its injection stays within the allowance (report below, section Charge injection of SR1) |
| PDA, PDB, PUPB, PUD1, EN and RST inverters | L 0.5 um | at 0.15 um each gate leaked up to 66 nA at 125 C in power-down |

The margins of the design point are 0.3 % for the squarer, 0.05 dB for the exponential and for the mismatch, and 2 uA for the enabled supply current.

## Floorplan

The layout generator draws the cell from the design file (`lib/layout.tcl` with the placement in `lib/floor.tcl`, the routing in `lib/route.tcl` and the capacitor array in `lib/mim.tcl`). The NMOS block sits at the bottom in a P+ ring on VSS, and every PMOS device in one N well with its N+ ring on VDD at the top: the bank MPB, MPS, MPR and REP, MP1 and MPA, the header MH and the PMOS switches and logic. Each block holds its common-centroid arrays in columns, the series strings of MBC and LD abutted so that their inner nodes need no track, and a row of the small switches and logic gates next to the bus band between the blocks. The buses in the band run only over the span of the tracks they join. The floating gate and A take the rows nearest each other, the steady nets IREF, PB and VH the rows beside them, and the nets that switch at the release keep three rows away. Crossings between columns go on metal 2. The MIM array, four units of C1 and three of C2 in three rows, covers part of the NMOS block, the band and part of the well.

The sizing ranks the candidates by the box of this plan (`layout::plan`, with the well and the ring implant that stand out of the rings), which is the box that sign-off measures. The bank unit is 5 um by 4 um in every candidate. The boxes of the run above, from its report:

| candidate | NMOS unit (um) | MP1 and MPA (um) | k1 | box on the prediction (um2) | box after MBH was centred (um2) | outcome |
|---|---|---|---|---|---|---|
| 1 | 0.9 by 3.6 | 3 by 8 | 0.5 | 3893 | 3870 | chosen |
| 2 | 0.9 by 3.6 | 3 by 8 | 0.495 | 3899 | - | squarer -4.93 % at ss_cold_lowc on the prediction |
| 3 | 0.9 by 3.6 | 3 by 8 | 0.49 | 3899 | - | squarer -5.80 % at ss_cold_lowc on the prediction |
| 4 to 6 | 0.9 by 3.6 | 3 by 10 | 0.5, 0.495, 0.49 | no solution | - | MA without headroom at sf_cold, 1.35 V |
| 7 | 0.9 by 3.6 | 5 by 8 | 0.5 | 4038 | not checked | box more than 1 % larger |
| 8 | 0.9 by 3.6 | 5 by 8 | 0.495 | 4038 | - | squarer -4.98 % at ss_cold_lowc on the prediction |
| 9 | 0.9 by 3.6 | 5 by 8 | 0.49 | 4038 | - | squarer -5.87 % at ss_cold_lowc on the prediction |
| 10 | 1 by 4 | 3 by 8 | 0.5 | 3925 | 3925 | supply current 60.53 uA on the schematic |
| 11 | 1 by 4 | 3 by 8 | 0.495 | 3925 | 3925 | supply current 60.68 uA on the schematic |
| 12 | 1 by 4 | 3 by 8 | 0.49 | 3925 | - | squarer -5.36 % at ss_cold_lowc on the prediction |
| 13 to 15 | 1 by 4 | 3 by 10 | 0.5, 0.495, 0.49 | no solution | - | MA without headroom at sf_cold, 1.35 V |
| 16 | 1 by 4 | 5 by 8 | 0.5 | 4218 | not checked | box more than 1 % larger |
| 17 | 1 by 4 | 5 by 8 | 0.495 | 4218 | not checked | box more than 1 % larger |
| 18 | 1 by 4 | 5 by 8 | 0.49 | 4218 | - | squarer -5.50 % at ss_cold_lowc on the prediction |

The chosen box is 56.57 um by 68.42 um, 3870 um2. The floor, the two blocks with the band and the rings, fills the whole box. The MIM array covers 51.32 um by 44.74 um of it, 2296 um2 or 59 %. These four figures were read from `layout::plan` of the design file by a short script that is not committed, and the box agrees with the report above and with sign-off's 3870.2 um2. The array's units are 12.4 um and 12.58 um squares with capm's spacing and the taps of C1 and C2 beside them.

![pseudoexp](floorplan/pseudoexp.png)

The picture shows the present cell, 56.57 um by 68.42 um. It was drawn from the GDS that `make` built from the design file, by `$PYTHON_EXE doc/floorplan/render.py build/gds/pseudoexp.gds doc/floorplan/pseudoexp.png 900` (KLayout in batch mode with the kit's layer properties).

Units of several fingers with shared diffusion were not drawn. Every unit is still a device of its own, and only the series strings abut.

The wiring of the floating gate in the extraction of this layout (`saaexpsizer wiring pseudoexp -netlist build/signoff/dblinear/netlists/pseudoexp.spice -check`, on the netlist of the sign-off run below) is 85.0 fF to A, 53.5 fF to IREF and 42.8 fF to other nets, against the design point's 84.1, 52.6 and 42.7 fF. The check passed with every term within 3 %, the couplings included (D1, for example, 3.97 fF against 3.91 fF). The design point's figures were read from the extraction of the layout of the first sizing with k1 = 0.5 (section Prediction and wiring attempts, attempt 2). With the floor of the previous sizing the wiring was 77.0, 50.4 and 35.4 fF, and with the floor before the compact one 141, 82 and 63 fF.

The whole sign-off run below measured the box as 3870.2 um2 against the 4000 um2 of the area row, with DRC and LVS clean and the extraction passing.

## Report of the run

The report of the run that wrote the design file follows, as the tool wrote it, apart from its title. The run was `saaexpsizer flow pseudoexp -j 2` on 25 December 2026, in a copy of the tree with the changes of the commit that adds this report, on 2 of 8 processors of a machine shared with other runs, with the design point of that commit and the tables of its plan. It chose the units by the inversion targets, converged in one pass with MBH at 3.85 um and wrote a design file, design point, netlist, LEF and fault patches equal byte for byte to those of commit d4f6906, which the earlier flow with the listed units had written (its passes are in the report of that commit).

### Units

Each role's unit is chosen from its gm/ID at V_DS = 0.45 V in the tables at every corner of the tables. At its least current a unit must keep gm/ID at or under the high end of its window, so that the squarer's devices stay in the square law at x = -0.5, and at its greatest current at or over the low end, so that V_DSAT fits the headroom at the lowest supply. The area floor is the mismatch floor for the NMOS unit and the wake-up floor of the gate on PB and D1 for the PMOS units. For every width the least L on a grid of 0.1 um that holds the high end and the area is listed, and the units that keep the whole window are offered in order of area.

nmos_unit (nfet_01v8_lvt): a unit carries 0.1562 uA to 2.5 uA, gm/ID window 4.5 to 21.5 1/V, at least 3.17 um2, 2 offered.

| W (um) | L (um) | area (um2) | gm/ID at least current, tt / highest (1/V) | gm/ID at greatest current, tt / lowest (1/V) | offered |
|---|---|---|---|---|---|
| 0.42 | 7.6 | 3.19 | 11.14 / 13.08 (sf_cold) | 2.23 / 1.26 (fs_hot) | no, gm/ID 1.26 1/V at the greatest current at fs_hot, below 4.5 |
| 0.9 | 3.6 | 3.24 | 18.55 / 21.32 (sf_cold) | 6.30 / 5.09 (fs_hot) | yes |
| 1 | 3.9 | 3.9 | 18.68 / 21.46 (sf_cold) | 6.36 / 5.14 (fs_hot) | yes |
| 1.5 | 6.2 | 9.3 | 18.61 / 21.47 (sf_cold) | 6.35 / 5.07 (fs_hot) | no, 2 units of less area offered |
| 2 | 8.5 | 17.0 | 18.57 / 21.48 (sf_cold) | 6.35 / 5.05 (fs_hot) | no, 2 units of less area offered |
| 3 | 13.2 | 39.6 | 18.51 / 21.47 (sf_cold) | 6.34 / 5.01 (fs_hot) | no, the tables hold no bulk axis for {3 12} and {3 16} (body units of sim/plan.tcl) |
| 5 | - | - | - | - | no, gm/ID 22.10 1/V at the least current, above 21.5 even at the longest L, 20 um |
| 7 | - | - | - | - | no, gm/ID 23.42 1/V at the least current, above 21.5 even at the longest L, 20 um |

pmos_bank (pfet_01v8_lvt): a unit carries 2.5 uA to 2.5 uA, gm/ID window 4.5 to 8.5 1/V, at least 20 um2, 1 offered.

| W (um) | L (um) | area (um2) | gm/ID at least current, tt / highest (1/V) | gm/ID at greatest current, tt / lowest (1/V) | offered |
|---|---|---|---|---|---|
| 0.42 | - | - | - | - | no, the area of 20 um2 needs L above 12 um, the longest of the tables |
| 1 | - | - | - | - | no, the area of 20 um2 needs L above 12 um, the longest of the tables |
| 2 | 10 | 20.0 | 2.75 / 3.44 (ss_cold) | 2.75 / 1.99 (fs_hot) | no, gm/ID 1.99 1/V at the greatest current at fs_hot, below 4.5 |
| 3 | 6.7 | 20.1 | 4.33 / 5.32 (sf_cold) | 4.33 / 3.19 (fs_hot) | no, gm/ID 3.19 1/V at the greatest current at fs_hot, below 4.5 |
| 5 | 4 | 20.0 | 6.60 / 8.42 (sf_cold) | 6.60 / 5.13 (fs_hot) | yes |
| 7 | 5.9 | 41.3 | 6.63 / 8.45 (sf_cold) | 6.63 / 5.13 (fs_hot) | no, 1 units of less area offered |
| 9.2 | 7.7 | 70.84 | 6.66 / 8.49 (sf_cold) | 6.66 / 5.15 (fs_hot) | no, the tables hold no bulk axis for {9.2 6} and {9.2 8} (body units of sim/plan.tcl) |
| 10 | 8.4 | 84.0 | 6.65 / 8.48 (sf_cold) | 6.65 / 5.14 (fs_hot) | no, the tables hold no bulk axis for {10 8} and {10 9.2} (body units of sim/plan.tcl) |

mirror_unit (pfet_01v8_lvt): a unit carries 0.125 uA to 2 uA, gm/ID window 2.5 to 16 1/V, at least 24 um2, 3 offered.

| W (um) | L (um) | area (um2) | gm/ID at least current, tt / highest (1/V) | gm/ID at greatest current, tt / lowest (1/V) | offered |
|---|---|---|---|---|---|
| 0.42 | - | - | - | - | no, the area of 24 um2 needs L above 12 um, the longest of the tables |
| 1 | - | - | - | - | no, the area of 24 um2 needs L above 12 um, the longest of the tables |
| 2 | 12 | 24.0 | 9.43 / 12.00 (sf_cold) | 2.83 / 2.04 (fs_hot) | no, gm/ID 2.04 1/V at the greatest current at fs_hot, below 2.5 |
| 3 | 8 | 24.0 | 12.21 / 15.41 (sf_cold) | 4.44 / 3.28 (fs_hot) | yes |
| 5 | 11.7 | 58.5 | 12.56 / 16.00 (sf_cold) | 4.77 / 3.52 (fs_hot) | yes |
| 7 | - | - | - | - | no, gm/ID 17.38 1/V at the least current, above 16 even at the longest L, 12 um |
| 9.2 | - | - | - | - | no, gm/ID 18.27 1/V at the least current, above 16 even at the longest L, 12 um |
| 10 | - | - | - | - | no, gm/ID 18.52 1/V at the least current, above 16 even at the longest L, 12 um |

### Candidates

- candidate 1 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.5): MBH L 3.95 um, C1 and C2 sides 12.42 um and 12.58 um, worst squarer -3.74 % at ss_cold_lowc 1.35, worst exponential -0.548 dB at ss_cold_lowc 1.35 x = 0.5, gate area 670 um2, box 56.6 um by 68.8 um (3893 um2), on the schematic worst squarer +2.39 % at ff_hot_highc 1.35 and worst exponential +0.658 dB at ss_cold 1.5 x = -0.5, MBH L 4.0 um centred there, then worst squarer +2.39 % at ff_hot_highc 1.35 and worst exponential +0.587 dB at ss_cold 1.5 x = -0.5, box 56.6 um by 68.4 um (3870 um2), mean plus 3 sigma of the gain error 0.744 dB at ff_hot (limit 0.550 dB), unsettled reset leaves -0.000 mV on the gate at ff_hot_highc 1.35 V, SR1 injects +0.245 mV, supply current up to 57.22 uA at ss_cold 1.5 V (limit 58.00 uA), misses the mismatch row, which the design point holds open
- candidate 2 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.495): MBH L 3.85 um, C1 and C2 sides 12.34 um and 12.66 um, worst squarer -4.73 % at ss_cold_lowc 1.35, worst exponential +0.572 dB at ss_cold 1.5 x = -0.5, gate area 669 um2, box 65.0 um by 60.0 um (3899 um2), misses
- candidate 3 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.49): MBH L 3.8 um, C1 and C2 sides 12.28 um and 12.74 um, worst squarer -5.59 % at ss_cold_lowc 1.35, worst exponential -0.578 dB at ss_cold_lowc 1.35 x = 0.5, gate area 669 um2, box 65.0 um by 60.0 um (3899 um2), misses
- candidate 4 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 5 11.7, k1 0.5): MBH L 3.95 um, C1 and C2 sides 12.42 um and 12.58 um, worst squarer -3.88 % at ss_cold_lowc 1.35, worst exponential -0.568 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1015 um2, box 69.0 um by 64.1 um (4419 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- candidate 5 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 5 11.7, k1 0.495): MBH L 3.85 um, C1 and C2 sides 12.34 um and 12.66 um, worst squarer -4.88 % at ss_cold_lowc 1.35, worst exponential -0.573 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1014 um2, box 69.0 um by 64.1 um (4419 um2), misses
- candidate 6 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 5 11.7, k1 0.49): MBH L 3.8 um, C1 and C2 sides 12.28 um and 12.74 um, worst squarer -5.76 % at ss_cold_lowc 1.35, worst exponential -0.599 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1014 um2, box 69.0 um by 64.1 um (4419 um2), misses
- candidate 7 (NMOS unit 1 3.9, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.5): MBH L 3.85 um, C1 and C2 sides 13.54 um and 13.7 um, worst squarer -3.41 % at ss_cold_lowc 1.35, worst exponential -0.595 dB at ss_cold_lowc 1.35 x = 0.5, gate area 699 um2, box 65.0 um by 60.0 um (3899 um2), on the schematic worst squarer +2.50 % at ff_hot_highc 1.35 and worst exponential +0.624 dB at ff_hot_highc 1.35 x = -0.5, MBH L 3.9 um centred there, then worst squarer +2.50 % at ff_hot_highc 1.35 and worst exponential -0.549 dB at ss_cold_lowc 1.35 x = 0.5, box 65.0 um by 60.0 um (3899 um2), mean plus 3 sigma of the gain error 0.732 dB at ss_cold (limit 0.550 dB), unsettled reset leaves -0.001 mV on the gate at ff_hot_highc 1.35 V, SR1 injects +0.200 mV, supply current up to 60.27 uA at ss_cold 1.5 V (limit 58.00 uA), misses
- candidate 8 (NMOS unit 1 3.9, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.495): MBH L 3.8 um, C1 and C2 sides 13.46 um and 13.8 um, worst squarer -4.43 % at ss_cold_lowc 1.35, worst exponential -0.632 dB at ss_cold_lowc 1.35 x = 0.5, gate area 698 um2, box 65.0 um by 60.0 um (3899 um2), on the schematic worst squarer -3.32 % at ss_cold_lowc 1.35 and worst exponential +0.588 dB at ff_hot_highc 1.35 x = -0.5, MBH L 3.8 um centred there, then worst squarer -3.32 % at ss_cold_lowc 1.35 and worst exponential +0.588 dB at ff_hot_highc 1.35 x = -0.5, box 65.0 um by 60.0 um (3899 um2), mean plus 3 sigma of the gain error 0.763 dB at ss_cold (limit 0.550 dB), unsettled reset leaves -0.001 mV on the gate at ff_hot_highc 1.35 V, SR1 injects +0.200 mV, supply current up to 60.41 uA at ss_cold 1.5 V (limit 58.00 uA), misses
- candidate 9 (NMOS unit 1 3.9, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.49): MBH L 3.7 um, C1 and C2 sides 13.4 um and 13.9 um, worst squarer -5.34 % at ss_cold_lowc 1.35, worst exponential +0.633 dB at ff_hot_highc 1.35 x = -0.5, gate area 698 um2, box 65.0 um by 60.0 um (3899 um2), misses
- candidate 10 (NMOS unit 1 3.9, PMOS unit 5 4, MP1 and MPA 5 11.7, k1 0.5): MBH L 3.85 um, C1 and C2 sides 13.54 um and 13.7 um, worst squarer -3.55 % at ss_cold_lowc 1.35, worst exponential -0.614 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1044 um2, box 69.0 um by 66.5 um (4585 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- candidate 11 (NMOS unit 1 3.9, PMOS unit 5 4, MP1 and MPA 5 11.7, k1 0.495): MBH L 3.75 um, C1 and C2 sides 13.46 um and 13.8 um, worst squarer -4.59 % at ss_cold_lowc 1.35, worst exponential +0.634 dB at ff_hot_highc 1.35 x = -0.5, gate area 1043 um2, box 69.0 um by 66.5 um (4585 um2), transient checks not run, because its box is more than 1 % larger than that of candidate 1, which meets every check
- candidate 12 (NMOS unit 1 3.9, PMOS unit 5 4, MP1 and MPA 5 11.7, k1 0.49): MBH L 3.7 um, C1 and C2 sides 13.4 um and 13.9 um, worst squarer -5.52 % at ss_cold_lowc 1.35, worst exponential -0.652 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1043 um2, box 69.0 um by 66.5 um (4585 um2), misses
- chosen: candidate 1 (NMOS unit 0.9 3.6, PMOS unit 5 4, MP1 and MPA 3 8, k1 0.5)
- MBH on the prediction: 3.85 um, grid 3.75, 3.8, 3.85, 3.9, 3.95 um, slot 3.95 um

### Predicted transfer figures of the chosen candidate

| corner | VDD (V) | squarer at x = +0.5 (%) | exponential, least (dB) | exponential, greatest (dB) |
|---|---|---|---|---|
| tt | 1.35 | -0.02 | -0.345 | +0.255 |
| tt | 1.5 | +1.23 | -0.256 | +0.352 |
| ss_cold | 1.35 | -0.96 | -0.399 | +0.366 |
| ss_cold | 1.5 | +0.30 | -0.316 | +0.473 |
| ff_hot | 1.35 | +0.30 | -0.365 | +0.101 |
| ff_hot | 1.5 | +1.08 | -0.307 | +0.168 |
| sf_cold | 1.35 | -1.55 | -0.426 | +0.283 |
| sf_hot | 1.35 | +0.52 | -0.334 | +0.105 |
| fs_cold | 1.35 | -0.41 | -0.341 | +0.412 |
| fs_hot | 1.35 | +2.44 | -0.197 | +0.249 |
| ff_hot_highc | 1.35 | +3.11 | -0.157 | +0.415 |
| ss_cold_lowc | 1.35 | -3.74 | -0.577 | +0.048 |

### Mismatch

| group | tt, 1.5 V | ss_cold, 1.35 V | ff_hot, 1.5 V |
|---|---|---|---|
| MA | +0.015 | +0.059 | +0.004 |
| MB | -0.600 | -0.735 | -0.499 |
| MF | -0.636 | -0.771 | -0.546 |
| MAC | +0.000 | +0.000 | +0.000 |
| MAX | +0.634 | +0.728 | +0.554 |
| MBH | +0.283 | +0.327 | +0.247 |
| MBC | +0.324 | +0.418 | +0.258 |
| MPB | +0.337 | +0.459 | +0.255 |
| MPS | -0.646 | -0.808 | -0.523 |
| MPR | +0.310 | +0.351 | +0.266 |
| MP1 | -0.014 | +0.022 | -0.025 |
| MPA | +0.014 | -0.014 | +0.026 |

The weights are the change of I_EXP in % for +1 mV in the gate of every unit of the group, by paired transients on the schematic at x = 0. The band of each corner is its mean gain error at x = 0, from the transfer bench on the schematic and corrected by the design point's offset of the last extraction, plus and minus 3 sigma.

| corner | VDD (V) | sigma (%) | 3 sigma (dB) | mean (dB) | offset (dB) | band (dB) |
|---|---|---|---|---|---|---|
| tt | 1.5 | 1.661 | 0.429 | -0.137 (schematic) | -0.111 | -0.566 to +0.292 |
| ss_cold | 1.35 | 2.033 | 0.524 | -0.129 (schematic) | -0.131 | -0.654 to +0.395 |
| ff_hot | 1.5 | 1.388 | 0.359 | -0.385 (schematic) | -0.103 | -0.744 to -0.026 |

The widest band reaches 0.744 dB against 0.550 dB (the limit of 0.6 dB less the margin). With the unit counts held and the weights of that corner, the band is met by NMOS units of at least 52.46 um2 and PMOS bank units of at least 151.03 um2.

### Transfer on the schematic

The transfer bench on the schematic, at every case, before and after MBH was centred on it (L 3.95 um from the prediction, 4.0 um on the schematic):

| corner | VDD (V) | squarer before (%) | exponential before (dB) | squarer after (%) | exponential after (dB) |
|---|---|---|---|---|---|
| tt | 1.35 | +0.22 | -0.300 to +0.422 | +0.22 | -0.331 to +0.344 |
| tt | 1.5 | +1.32 | -0.221 to +0.516 | +1.32 | -0.252 to +0.438 |
| ss_cold | 1.35 | +0.22 | -0.300 to +0.551 | +0.22 | -0.328 to +0.480 |
| ss_cold | 1.5 | +1.44 | -0.220 to +0.658 | +1.44 | -0.248 to +0.587 |
| ff_hot | 1.35 | -0.74 | -0.359 to +0.250 | -0.74 | -0.393 to +0.163 |
| ff_hot | 1.5 | -0.09 | -0.308 to +0.315 | -0.09 | -0.342 to +0.228 |
| sf_cold | 1.35 | -0.04 | -0.305 to +0.487 | -0.04 | -0.333 to +0.416 |
| sf_hot | 1.35 | +0.71 | -0.287 to +0.288 | +0.71 | -0.320 to +0.202 |
| fs_cold | 1.35 | -0.55 | -0.325 to +0.565 | -0.55 | -0.353 to +0.494 |
| fs_hot | 1.35 | +1.15 | -0.243 to +0.388 | +1.15 | -0.276 to +0.303 |
| ff_hot_highc | 1.35 | +2.39 | -0.166 to +0.564 | +2.39 | -0.200 to +0.480 |
| ss_cold_lowc | 1.35 | -2.33 | -0.460 to +0.241 | -2.33 | -0.489 to +0.168 |

### Headroom at ss_cold, 1.35 V

| path | device | V_DS (V) | V_DSAT (V) | margin (V) |
|---|---|---|---|---|
| VDD, MH, MPS, node A, MF | MPS | 0.547 | 0.194 | +0.353 |
| VDD, MH, MPS, node A, MF | MF | 0.582 | 0.136 | +0.446 |
| VDD, MH, MPB, MBC | MBC | 0.337 | 0.154 | +0.183 |
| VDD, MH, MP1, MA | MA | 0.266 | 0.205 | +0.061 |
| VDD, MH, MPR, SWG | MPR | 0.412 | 0.194 | +0.218 |
| VDD, MH, MPA, node A | MPA | 0.547 | 0.285 | +0.262 |
| IEXP, MAX and MBH | MAX | 0.443 | 0.205 | +0.239 |
| IEXP, MAX and MBH | MBH | 0.443 | 0.212 | +0.231 |
| IOUT, MAC | MAC | 0.266 | 0.205 | +0.061 |

### Floating gate

C1 = 1.264 pF and C2 = 0.972 pF at the nominal MIM corner, and the wiring of the floating gate adds 85.1 fF to C1 and 53.5 fF to C2. C_P = 0.323 pF (gate of MF from the tables and 43.0 fF of wiring to other nets), C_P/C_T = 0.120. k1 = 0.5008 at tt; with every MIM unit 11.5 % high or low it moves to 0.5057 and 0.4932.

### Droop at ff_hot

| VDD (V) | x | leakage out of FG (pA) | change of V_FG in 100 us (mV) | change of I_EXP (%) |
|---|---|---|---|---|
| 1.35 | -0.5 | 0.0 | -0.001 | +0.001 |
| 1.35 | +0.0 | 0.0 | -0.001 | +0.001 |
| 1.35 | +0.5 | 0.1 | -0.002 | +0.002 |
| 1.5 | -0.5 | 0.0 | -0.000 | +0.000 |
| 1.5 | +0.0 | 0.0 | -0.000 | +0.000 |
| 1.5 | +0.5 | 0.0 | -0.000 | +0.000 |

### Charge injection of SR1

By simulation of the schematic at tt, 1.5 V and x = 0 after the specified wake-up, SR1 leaves +0.62 fC on the floating gate as it opens (V_FG from 2 ns before RST falls to 20 ns after, less k1 dV_A and k2 dV_B): +0.245 mV on the schematic's C_T of 2.517 pF and +0.229 mV on the C_T of 2.698 pF with the wiring. The allowance of the architecture is 0.4 mV, and the check holds the schematic's figure, the larger of the two, to it. Half the channel charge of SR1N and SR1P, from the gate capacitance of the tables at the reset point, would give +1.73 fC, +0.640 mV; that first-order figure takes no account of the share that goes to A, whose impedance is far below that of the floating gate, and is given for comparison only.

### Wake-up

V_FG 1 us after EN, when RST falls in the specified wake-up, against V_FG after a reset held 4 us, on the schematic:

| corner | VDD (V) | V_FG short of its final value (mV) |
|---|---|---|
| tt | 1.35 | +0.000 |
| tt | 1.5 | +0.000 |
| ss_cold | 1.35 | +0.000 |
| ss_cold | 1.5 | -0.000 |
| ff_hot | 1.35 | -0.000 |
| ff_hot | 1.5 | -0.000 |
| sf_cold | 1.35 | -0.000 |
| sf_hot | 1.35 | -0.000 |
| fs_cold | 1.35 | +0.000 |
| fs_hot | 1.35 | -0.000 |
| ff_hot_highc | 1.35 | -0.000 |
| ss_cold_lowc | 1.35 | +0.000 |

The reset leaves within 0.1 mV of charge over C_T on the floating gate when RST falls at every case, (1 - k1) dV_FG - k2 dV_IREF from the gate and IREF at the release against their values after a 4 us reset (worst -0.000 mV at ff_hot_highc, 1.35 V).

### Flow closed on the extraction

| pass | MBH drawn (um) | MBH centred (um) | wiring to other nets, A, IREF (fF) | C1, C2 sides (um) | box (um) | squarer as drawn (%) | exponential as drawn (dB) | gain error at x = 0 as drawn (dB) | effect of the renewed wiring |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 3.85 | 3.85 | 43.0, 85.1, 53.5 | 12.42, 12.58 | 56.6 by 68.8 | -1.29 to +0.67 | -0.323 to +0.683 | tt 1.35 V -0.084, tt 1.5 V +0.015, ss_cold 1.35 V +0.008, ss_cold 1.5 V +0.110, ff_hot 1.35 V -0.282, ff_hot 1.5 V -0.214 | 0.00 (exponential at tt, 1.5 V, x = -0.5, +0.0000) |

### Gain error at x = 0 by cause

Each term is the predicted gain error at x = 0 with the cause less that without it, in dB: the MIM corner acting on k1 (against the capacitors at their nominal corner), the floating gate's wiring and couplings, the leakage of the switches that are off after the release, and the charge that SR1 leaves as it opens (the injection check at that corner, spread over C_T with the wiring). The rest is what the prediction holds besides these, the output conductance of the mirrors, the inversion level and the share of MBH, which it does not take apart. The sum is held against the extraction of the last pass.

| corner | VDD (V) | MIM corner on k1 | wiring | leakage | charge of SR1 | rest of the prediction | sum | extracted | sum less extracted |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.5 | +0.000 | -0.122 | +0.000 | -0.036 | +0.177 | +0.020 | +0.015 | +0.004 |
| ss_cold | 1.35 | +0.150 | -0.138 | +0.000 | -0.007 | +0.003 | +0.009 | +0.008 | +0.001 |
| ff_hot | 1.5 | -0.184 | -0.120 | +0.000 | -0.092 | +0.170 | -0.226 | -0.214 | -0.012 |

The largest single cause: wiring at tt (-0.122 dB), mim at ss_cold (+0.150 dB), mim at ff_hot (-0.184 dB).

The flow took 22.1 min with 2 jobs on 2 processors.

## Second figures for the report

- Charge injection: the tool reads the step 20 ns after release. On the cell of an earlier sizing, a deck typed out from the same bench and read at 10, 20 and 50 ns after release gave 0.199 mV each time, so the reading does not depend on the moment once SR1 is off. At 100 ns and 150 ns, when A has moved by about 100 mV, the split into k1 dV_A and k2 dV_B no longer holds. That comparison has not been run on this cell. Half the channel charge, the usual first-order estimate, gives 2.8 times the simulated charge here (report above), and `tests/size.test` checks the arithmetic of the split against a hand calculation, with A and B in both orders.
- Supply current: the sizing reads the supply bench as its post-run script does, and `tests/size.test` runs both on one made-up waveform and compares them. The sign-off run below read 58.39 uA at ss_cold and 1.5 V on the extracted netlist against 57.22 uA on the schematic in the sizing.
- Wake-up: the check on the extracted netlist of this cell reads at most -0.002 mV (section Wake-up).
- Wiring: the floating gate's wiring that the design point assumes (84.1, 52.6 and 42.7 fF) against the extraction of this layout, 85.0, 53.5 and 42.8 fF.

## Predicted against simulated

The simulated figures come from the whole `signoff run signoff/dblinear.toml` on the extracted netlist of this design, run on 25 December 2026 on the commit that wrote the design file. Each row gives the prediction of the report (with MBH at the 4.0 um centred on the schematic), the schematic's transfer from the report after MBH was centred, and the extracted netlist.

| corner | VDD (V) | squarer, predicted (%) | squarer, schematic (%) | squarer, extracted (%) | extracted less predicted (points) | exponential, predicted (dB) | exponential, schematic (dB) | exponential, extracted (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.35 | -0.33 | +0.07 | -1.05 | -0.72 | -0.364 to +0.234 | -0.341 to +0.326 | -0.411 to +0.192 |
| tt | 1.5 | +0.90 | +1.16 | +0.34 | -0.56 | -0.277 to +0.330 | -0.262 to +0.420 | -0.312 to +0.293 |
| ss_cold | 1.35 | -1.25 | +0.08 | -1.37 | -0.12 | -0.418 to +0.345 | -0.336 to +0.463 | -0.428 to +0.332 |
| ss_cold | 1.5 | -0.03 | +1.30 | +0.04 | +0.07 | -0.336 to +0.451 | -0.257 to +0.570 | -0.335 to +0.443 |
| ff_hot | 1.35 | -0.02 | -0.90 | -1.60 | -1.58 | -0.392 to +0.080 | -0.404 to +0.146 | -0.484 to +0.018 |
| ff_hot | 1.5 | +0.74 | -0.26 | -0.70 | -1.44 | -0.335 to +0.146 | -0.353 to +0.210 | -0.418 to +0.090 |

The extracted squarer lies from 0.07 points above to 1.58 points below its prediction, and 0.44 to 1.45 points below the schematic. The widest gap to the prediction is at ff_hot (1.58 points at 1.35 V and 1.44 at 1.5 V). At tt and 1.35 V, for example, the extracted netlist reads -1.05 % against -0.33 % predicted and +0.07 % on the schematic. The extracted exponential lies within 0.09 dB of its prediction and 0.05 dB to 0.13 dB below the schematic. Note that the schematic has none of the floating gate's wiring, which the prediction and the extraction both carry. On the previous cell, with the prediction of that time, the extracted squarer sat 3.3 to 4.3 points below its prediction.

The same run met every row of the specification at every corner and supply:

| row | worst | where |
|---|---|---|
| squarer | -1.60 % | ff_hot, 1.35 V |
| exponential | -0.484 dB | ff_hot, 1.35 V |
| gain_mismatch | -0.585 dB, mean less 3 sigma of 30 samples (the other side +0.239 dB) | tt |
| settling | 0.451 us | ff_hot, 1.35 V |
| supply_enabled | 58.39 uA, during the reset | ss_cold, 1.5 V |
| supply_powerdown | 51.48 nA | ff_hot, 1.5 V |
| area | 3870.2 um2 | |
| prediction | -2.66 % (report "Prediction of pseudoexp", section Predicted against simulated) | ff_hot, 1.35 V |
| droop (stretch) | 0.183 % | ff_hot, 1.35 V |

DRC and LVS were clean, and all five faults were caught: guard_ring by the guard-ring check, fg_short by LVS, cut_spacing by DRC, sigma_ratio by the exponential row and coupling_cap_small by the squarer row. That run ended as not signed off for one reason: the open item dblinear:spec:prediction was still listed, and sign-off fails an open item under which nothing fails any longer. With the item removed, the whole sign-off run inside `.ci/run` on a fresh clone of commit e4c312e (CI set, an empty HOME, 8 processors, 399 s for the whole of `.ci/run`) gave the same figures and ended in SIGNOFF PASS, with the lock check not applicable because that clone had no locked originals beside it.

The mismatch row keeps 0.015 dB on the low side, less than the 0.019 dB of the previous cell. Its two figures give an extracted mean of -0.173 dB and a 3 sigma of 0.412 dB, against a mean of -0.045 dB and a 3 sigma of 0.429 dB (three times 0.1431 dB) on the schematic in the sizing. The room is lost to the mean, not to the spread.

## Crossings

The transfer, wake and supply benches ran on the extracted netlist of the shipped cell (the design file of commit 28b87a3, extraction sha256 d6bc1f4ad89e126f, that of the sign-off run) at the six crossings and both supplies, outside CI, with `signoff sim signoff/crossings.toml transfer wake supply -j 3 --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc --out build/crossings`, on commit 95206ef on 25 December 2026. I_O is present when EN rises in the transfer and supply benches. The settling and droop columns are the worst over the wake bench's five cases, the two with I_O arriving 100 ns and 600 ns after EN among them. The main corners were not run here; the datasheet gives them from a whole sign-off run of the same extraction.

| crossing | VDD (V) | squarer (%) | exponential (dB) | settling, worst (us) | droop, worst (%) | supply enabled, worst (uA) | supply in power-down (nA) |
|---|---|---|---|---|---|---|---|
| sf_cold | 1.35 | -1.43 | -0.334 to +0.502 | 0.432 | 0.007 | 55.10 | 0.06 |
| sf_cold | 1.5 | -0.22 | -0.262 to +0.598 | 0.305 | 0.018 | 52.88 | 0.07 |
| sf_hot | 1.35 | -0.11 | -0.269 to +0.343 | 0.392 | 0.149 | 51.85 | 3.79 |
| sf_hot | 1.5 | +0.63 | -0.215 to +0.409 | 0.352 | 0.140 | 52.69 | 3.93 |
| fs_cold | 1.35 | -1.46 | -0.322 to +0.587 | 0.392 | 0.010 | 52.53 | 0.07 |
| fs_cold | 1.5 | +0.30 | -0.198 to +0.714 | 0.320 | 0.008 | 53.57 | 0.08 |
| fs_hot | 1.35 | +0.56 | -0.211 to +0.443 | 0.419 | 0.215 | 52.41 | 67.19 |
| fs_hot | 1.5 | +0.83 | -0.183 to +0.487 | 0.386 | 0.149 | 53.34 | 72.17 |
| ff_hot_highc | 1.35 | +1.82 | -0.132 to +0.621 | 0.383 | 0.138 | 52.66 | 44.68 |
| ff_hot_highc | 1.5 | +2.78 | -0.063 to +0.696 | 0.352 | 0.128 | 53.41 | 51.48 |
| ss_cold_lowc | 1.35 | -3.84 | -0.497 to +0.261 | 0.428 | 0.010 | 53.32 | 0.06 |
| ss_cold_lowc | 1.5 | -2.53 | -0.407 to +0.370 | 0.321 | 0.009 | 55.97 | 0.07 |

Every row met at every crossing and supply. The exponential comes nearest its row at fs_cold and 1.5 V (+0.714 dB, 0.036 dB inside) and at ff_hot_highc and 1.5 V (+0.696 dB), each at x = -0.5, and the squarer at ss_cold_lowc and 1.35 V (-3.84 %). The power-down current reaches 72.17 nA at fs_hot and 1.5 V, and the droop 0.215 % at fs_hot and 1.35 V. The enabled supply current at the crossings stays below the 58.45 uA that `signoff run signoff/dblinear.toml` read at ss_cold and 1.5 V on the same extraction, commit and day.

The prediction at the crossings, `bin/saaexpsizer predict pseudoexp -corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc -o build/predict/crossings.tsv` at both supplies of the design file, against the predict bench, `SAAEXPSIZER_PREDICTION=$PWD/build/predict/crossings.tsv signoff sim signoff/crossings.toml predict -j 2 --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc --out build/crossings_predict`, on the same commit and day, read within 2.83 % at all 12 points (I_OUT at x = -0.5 at fs_hot and 1.35 V), every voltage within 0.61 % and I_EXP within 1.32 %.

## Wake-up

When EN rises, ENB falls, LV is low (PDLV held it there in power-down), and the NOR raises KICK. KICK turns on KPB, which pulls the gate line PB of the bank down, and the load LD on LV. As PB falls, the six REP units, whose gates are on PB and whose sources are on VH, carry more and more current. Once they carry more than LD, LV rises, the NOR drops KICK, the pull-down ends and LD lets go, so LV stays at VH with no current through REP. The pull-down thus ends on the level of PB at every corner, not after a delay that is too short at one corner and too long at another.

The tool's wake-up check on the schematic is in the report above (worst -0.001 mV at ff_hot_highc, 1.35 V). The same check on the extracted netlist of the sign-off run above (`tclsh benches/wake_extracted.tcl NETLIST 4`, run on a copy of `build/signoff/dblinear/netlists/pseudoexp.spice`) read at most -0.002 mV (ff_hot_highc, 1.35 V), within 0.002 mV of the schematic at every case. On the extracted netlist of this cell the settling row met at every corner, crossing and supply (worst 0.451 us at ff_hot, 1.35 V), and the enabled supply current, the reset included, reaches at most 58.39 uA (ss_cold, 1.5 V) against the 60 uA of supply_enabled.

## Wake-up attempts

The design of the previous sizing (NMOS units of 1 um by 8 um, PMOS units of 7 um by 5 um, the pull-down ended by a delay from EN) settled the reset only to within 2.0 mV (sf_hot, 1.35 V). Analysis and four attempts, all run while the cell was sized, led to the present cell.

Analysis. On the schematic of that cell at sf_hot and 1.35 V, V_FG rang after EN with a period of about 0.85 us and fell by a factor of about 11.5 each half period: a pole pair near 1.2 MHz to 1.5 MHz with a damping of about 0.6. An AC run at the reset operating point (EN and RST high, so the gate is not released) showed the same mode as a 1.4 dB peak at 1.04 MHz in V_B. It is the loop from B through MBC to PB, through MPS and MPR to A, and back to B through C2, with the A-D1 loop adding gain, and its speed is set by the capacitance of PB and B, that is by the PMOS bank and by the NMOS units on B. Damping networks (a capacitor from A to PB, a resistor in series with C2, RC snubbers, capacitors at A, B or PB), a smaller MP1 and MPA, and a level end on that cell each left the reset at least 1.5 mV short.

Attempt 1: smaller units with the delay from EN. The tool chose NMOS units of 1 um by 5 um and PMOS units of 5 um by 3 um. The reset settled within 0.044 mV on the extracted netlist, but it drew 96.8 uA at ss_cold and 1.5 V, because the delay from EN held the pull-down about 110 ns on the extracted netlist, against about 50 ns on the schematic, and PB overshot to 0.40 V against a final 0.61 V.

Attempt 2: the end of the pull-down on that netlist. A shorter delay gave 72.8 uA to 79.2 uA; no pull-down at all, 63.5 uA and a reset 0.37 mV short; a level detector typed into the extracted netlist with three load units in series and gates on VDD, 66.8 uA with the reset within 0.092 mV.

Attempt 3: units of 1 um by 6 um and 5 um by 4 um. 60.4 uA to 79.1 uA depending on the end of the pull-down, and the reset 0.17 mV to 1.02 mV short.

Attempt 4, the level detector of the present cell, first drawn on the previous floor. The level detector is built into the cell and latches: its load LD is switched by KICK, so it lets go once the pull-down ends. On the extracted netlists of the small-unit layout, one REP unit gave 79.9 uA (the detector was too slow), four gave 60.4 uA, six gave 58.4 uA and eight left the reset 0.23 mV short at sf_cold. SR1P went from 2 um to 3 um wide for sf_cold. On that floor the floating gate's bus was moved away from the switching buses, which took the extracted squarer back to within 1.8 points of its prediction. The compact floor keeps the switching buses three rows away (section Floorplan). The present cell keeps the detector, and its figures are in the sections above.

## Supply attempts

The first sizing of the compact floor offered NMOS units down to 0.9 um by 3.6 um, bank units of 5 um by 3 um and 5 um by 4 um, and MP1 and MPA of 3 um by 4 um, 3 um by 6 um and 9.2 um by 9.2 um, tuned MBH on the prediction only, and checked the mismatch, the wake-up and the injection. It chose NMOS units of 0.9 um by 3.6 um, bank units of 5 um by 4 um and MP1 and MPA of 3 um by 4 um, with a box of 3553 um2. The whole sign-off run of that cell, with the wiring of the previous floor, met the area, DRC and LVS, but missed the exponential (-0.94 dB at ff_hot, 1.35 V), gain_mismatch (-0.93 dB) and supply_enabled (63.8 uA at ss_cold, 1.5 V). MBH centred on the schematic (Method, step 6) answers the first two. The largest reading is the 100 ns mean in the wake-up: on the schematic the current into VDD rises to about 64 uA 170 ns after EN, while the bank gate is pulled down, and stands at 52.5 uA for the rest of the reset.

Attempt 1: the supply check. The sizing now runs the supply bench on the schematic at every case (Method, step 10), with a margin of 2 uA. A run with bank units of 5 um by 3 um, those of 5 um by 4 um having read 59.82 uA on the schematic with the smallest NMOS unit, found every candidate with MP1 and MPA of 3 um by 4 um or 3 um by 6 um at 61.9 uA to 71.8 uA, and chose MP1 and MPA of 9.2 um by 9.2 um with a box of 4838 um2, past the area row. Its report was not committed, and its figures are those of this paragraph.

Attempt 2: more gate capacitance on PB and D1. The peak falls as PB and D1 carry more gate capacitance, the pull-down and the mirror then moving more slowly. Single runs of the supply bench on the schematic at ss_cold and 1.5 V, with bank units of 5 um by 4 um and the NMOS unit of 0.9 um by 3.6 um, read 60.4, 59.5, 57.8, 55.8 and 56.1 uA with MP1 and MPA of 3 by 4, 3 by 6, 3 by 8, 3 by 10 and 5 by 8 um, and 53.3 uA with 9.2 by 9.2 um. The design point now offers the first of these that meet the check, and the sizing of the previous cell and the sizing above both chose 3 um by 8 um. In the run above it reads 57.22 uA on the schematic and 58.39 uA on the extracted netlist, with a box of 3870 um2.

A circuit that limits the pull-down current of PB, rather than capacitance that slows it, would give the area back. It was not tried.

## Mismatch attempts

The specification's table holds the mismatch row over tt, ss_cold and ff_hot, and the locked row judges the mean less and plus 3 sigma of 30 fixed-seed samples at each. The budget by cause (section Gain error at x = 0 by cause) puts the mean at ff_hot at -0.23 dB, of which the MIM corner on k1 gives -0.18 dB, the wiring -0.12 dB, the charge of SR1 -0.09 dB and the rest of the prediction +0.17 dB, against +0.01 dB at ss_cold, where the MIM corner gives +0.15 dB.

Attempt 1: MBH centred on the extraction. The flow of commit d4f6906 centred MBH over the three bands with the extracted means (section Flow closed on the extraction). The whole sign-off run of `.ci/run` on a fresh clone of that commit, on 25 December 2026, read -0.472 to +0.482 dB at tt, -0.580 to +0.568 dB at ss_cold and -0.631 to +0.186 dB at ff_hot, so the row misses at ff_hot by 0.031 dB. The long runs outside CI are in the report "Characterisation of pseudoexp", section Monte Carlo of the sized cell. MBH shifts all three bands alike, and with these seeds a shift of +0.031 dB would put ss_cold's upper edge at +0.599 dB, so no length of MBH meets both corners with any room.

Attempt 2: k1 held over the MIM corner. The study `sim/k1_study/` balanced C_P with capacitance of the kit that might track it, and found none that does at the bias of the floating gate. The best candidate narrows the range of the three predicted means only from 0.210 dB to 0.164 dB and widens k1 over the crossings four times. It was not drawn.

A third attempt has not been run. The budget names the charge of SR1 as the largest term that the layout can remove (-0.09 dB at ff_hot, -0.04 dB at tt, -0.01 dB at ss_cold), and a half-size dummy switch on the floating gate, driven in antiphase, is the design option that would take it out and move the ff_hot band up by about that much. The row stays in `signoff/pending` with the figures of attempt 1.

## Prediction and wiring attempts

The previous cell, with k1 = 0.49, C1 and C2 of 12.18 um and 12.64 um and a box of 3899 um2, met every row of its sign-off run except the prediction, which read -15.3 % at ff_hot and 1.35 V in I_OUT at x = -0.5 (open item dblinear:spec:prediction). At the crossings its extracted squarer read -5.65 % at ss_cold_lowc and 1.35 V (open item release1:crossings), where its schematic had read -4.43 % and its prediction -1.90 %. The prediction was then given the body effect, the MBC strings as two units and the couplings to the moving nets (report "Prediction of pseudoexp", section Where the two part), and three sizing runs followed, all on 25 December 2026 with the tool of the commit that wrote the design file.

Attempt 1: the previous design point with the new prediction. With k1 of 0.49 and 0.485 and the wiring of the previous floor (78 fF to A, 51 fF to IREF and 36 fF to other nets), no candidate met the margins (squarer within 4.70 %, exponential within 0.700 dB), and the tool wrote nothing. The best, the NMOS unit of 1 um by 4 um with MP1 and MPA of 3 um by 8 um and k1 = 0.49, reached -5.01 % at ss_cold_lowc. The candidate with the units and k1 of the previous cell predicted -5.53 % there, against the -5.65 % of that cell's extraction. The design point then offered k1 of 0.5, 0.495 and 0.49.

Attempt 2: k1 = 0.5 with the wiring of the previous floor. The sizing chose the same units with k1 = 0.5 and C1 and C2 of 12.3 um and 12.44 um, a box of 56.6 um by 68.4 um (3870 um2). Its whole sign-off run met every row except the prediction, -5.52 % at ff_hot and 1.35 V, because the new floor couples the floating gate otherwise than the design point assumed. `saaexpsizer wiring pseudoexp` on that extraction read 84.1 fF to A, 52.6 fF to IREF and 42.7 fF to other nets, among them 4.21 fF to VH, 3.91 fF to D1, 3.83 fF to IOUT, 1.95 fF to PB and 1.77 fF to IIN. These went into the design point.

Attempt 3: the run above, with that wiring. It chose the same units and k1 with C1 and C2 of 12.4 um and 12.58 um and the same box, and its sign-off run met every row, the prediction included (section Predicted against simulated).

## Supply of 1.6 V to 1.8 V

The design point `design/pseudoexp_1v8.point` is the main point with the supply moved to 1.6 V to 1.8 V, a point of the project's own. Its rows are held by `signoff/pseudoexp_1v8.toml`, which carries the specification's rows for pseudoexp with tt and ff_hot at 1.8 V and ss_cold at 1.6 V, and every limit unchanged. The present cell, sized for 1.35 V to 1.5 V, reads +0.843 dB at ss_cold and 1.8 V on its schematic, so the point needs a sizing of its own. The runs below were made on 25 December 2026 with the tool of the commit that adds this section, in a copy of the tree, with the design point's wiring and coupling lines first those of the main point.

| run | command | wall time | result |
|---|---|---|---|
| sizing 1 | `saaexpsizer size pseudoexp -point design/pseudoexp_1v8.point -j 4`, 8 processors shared with other runs | about 7.5 min | candidate 2 (k1 0.495, units as the main cell), MBH L 4.1 um, C1 and C2 of 12.34 um and 12.66 um, box 65.0 um by 60.0 um |
| sign-off 1 | `make views`, `make`, `signoff run signoff/pseudoexp_1v8.toml` | 4 min | every row met except gain_mismatch (table below) |
| wiring | `saaexpsizer wiring pseudoexp -netlist build/signoff/pseudoexp_1v8/netlists/pseudoexp.spice` | 1 s | 33.5 fF to other nets, 82.6 fF to A, 48.8 fF to IREF, against 42.7, 84.1 and 52.6 fF in the point; the couplings to IOUT, VH and D1 read 0.23, 0.93 and 1.26 fF against 3.83, 4.21 and 3.91 fF |
| sizing 2 | the same, with the wiring and couplings of that extraction | 10.0 min, 138 MB | candidate 1 (k1 0.5), MBH L 4.2 um, C1 and C2 of 12.24 um and 12.42 um, box 57.0 um by 68.4 um |
| sign-off 2 | the same | 4 min | gain_mismatch and prediction missed |

The figures of the two sign-off runs on their extracted netlists, worst over both supplies:

| row | limit | sign-off 1 | sign-off 2 |
|---|---|---|---|
| squarer | 5 % | +3.24 % (ss_cold, 1.8 V) | +3.32 % (ss_cold, 1.8 V) |
| exponential | 0.75 dB | +0.570 dB (ss_cold, 1.8 V) | -0.625 dB (ff_hot, 1.6 V) |
| gain_mismatch, mean less and plus 3 sigma of 30 samples | 0.6 dB | tt -0.524 to +0.411, ss_cold -0.645 to +0.476, ff_hot -0.749 to +0.037 dB | tt -0.564 to +0.225, ss_cold -0.667 to +0.260, ff_hot -0.826 to -0.149 dB |
| settling | 2 us | 0.381 us | 0.417 us |
| supply_enabled | 60 uA | 57.68 uA (ss_cold, 1.6 V) | 57.70 uA (ss_cold, 1.6 V) |
| supply_powerdown | 200 nA | 70.6 nA (ff_hot, 1.8 V) | 70.6 nA (ff_hot, 1.8 V) |
| area | 4000 um2 | 3899.6 um2 | 3896.6 um2 |
| prediction | 5 % | +3.46 % (ss_cold, 1.6 V) | -7.13 % (ff_hot, 1.6 V) |
| droop (stretch) | 1 % | 0.164 % | 0.168 % |

The cell of sizing 1 meets every row but the mismatch row, which misses at ss_cold and ff_hot as the main cell does. Sizing 2 shows why one sizing with a renewed wiring is not a closed loop. Its boxes lie within 1 % of each other (3870 um2 to 3900 um2), so the margin chooses the candidate, and the renewed wiring moved the margins enough to choose the other floor. That floor's wiring is not the one that the point now gives, so its prediction misses by 7.13 %. The flow closed on the extraction (section Flow closed on the extraction) holds the candidate and its floor fixed while the wiring is renewed.

The flow closed on the extraction was first run on the same point, `saaexpsizer flow pseudoexp -point design/pseudoexp_1v8.point -o build/pseudoexp_1v8.tcl -report build/sizing/pseudoexp_1v8.md -j 4`, on 25 December 2026 in a copy of the tree of commit d4f6906 with 4 of 8 processors, the rest busy with other runs. After 15 min it stopped and wrote nothing, because MBH's centred length came back: the first pass's renewed wiring moved the predicted rows by 22.3 tenths of their margin and centred MBH at 4.05 um, and the second moved them by 1.23 tenths and centred it at 4.0 um again. The first pass starts from the design point's guess of the wiring, so its move is not an alternation, and the flow now takes another pass in that case (Method, step 15).

With that change and the inversion targets, `saaexpsizer flow pseudoexp -point design/pseudoexp_1v8.point -j 6`, on 25 December 2026 in a copy of the tree with the changes of the commit that adds this paragraph, on 6 of 8 processors, converged in three passes and, as it reported, 8.5 min. It chose the NMOS unit of 0.9 um by 3.6 um, the bank of 5 um by 4 um, MP1 and MPA of 3 um by 8 um and k1 = 0.495, with C1 and C2 of 12.16 um and 12.5 um and a box of 65.0 um by 60.0 um. The passes drew MBH at 4.0, 4.05 and 4.0 um; the third pass's wiring (33.2 fF to other nets, 80.9 fF to A, 47.7 fF to IREF) moved no row, and its length repeated. The renewed wiring, couplings and offsets are in the committed design point. `make STALE_FIT=1` and `signoff run signoff/pseudoexp_1v8.toml` in that copy then met every row of the table at 1.6 V to 1.8 V but the mismatch row, which misses at ff_hot as the main cell does:

| row | limit | worst on the extraction | where |
|---|---|---|---|
| squarer | 5 % | +2.79 % | ss_cold, 1.8 V |
| exponential | 0.75 dB | +0.655 dB | ss_cold, 1.8 V |
| gain_mismatch, mean less and plus 3 sigma of 30 samples | 0.6 dB | tt -0.454 to +0.409, ss_cold -0.566 to +0.469, ff_hot -0.686 to +0.038 dB | ff_hot |
| settling | 2 us | 0.384 us | ff_hot, 1.6 V |
| supply_enabled | 60 uA | 57.43 uA | ss_cold, 1.6 V |
| supply_powerdown | 200 nA | 70.6 nA | ff_hot, 1.8 V |
| area | 4000 um2 | 3899.6 um2 | |
| prediction | 5 % | -2.17 % | ff_hot, 1.6 V |
| droop (stretch) | 1 % | 0.169 % | ff_hot, 1.6 V |

DRC, LVS, extraction and LEF passed. That run's lock check failed on an open-item key that the locked list does not hold, which the project has since removed; no check of the cell depends on it. `release1:sizing_points` keeps the point for its mismatch row.

## Other reference currents

The design points `design/pseudoexp_5u.point` and `design/pseudoexp_20u.point` are the main point with I_O moved to 5 uA and 20 uA and the enabled supply row at 30 uA and 120 uA (60 uA times I_O / 10 uA), points of the project's own, with the main point's wiring, couplings and offsets as the flow's first guess. Their rows are held by `signoff/pseudoexp_5u.toml` and `signoff/pseudoexp_20u.toml`, which carry the specification's rows for pseudoexp at its supplies and corners with every other limit unchanged. Each flow ran with the tool of the commit that adds this section, on 25 December 2026, in a copy of the tree on an 8-core machine shared with other runs.

### 5 uA

`saaexpsizer flow pseudoexp -point design/pseudoexp_5u.point -j 2` took 17 min and refused. The inversion targets offered NMOS units of 0.9 um by 6.9 um and 1 um by 7.7 um, the bank unit of 5 um by 7.9 um and MP1 and MPA of 2 um by 12 um (section Units from the inversion level), six candidates with the three values of k1. Four met the margins on the prediction (squarer within -3.03 % to -4.09 %, exponential within 0.59 dB) and were checked on the schematic, where every one read a squarer of +37 % to +48 % at fs_hot and 1.35 V, because the reset had not settled when RST fell: the wake-up check read -12.8 mV to -15.7 mV of charge over C_T at fs_hot against 0.1 mV. Their boxes were 4944 um2 to 5353 um2, past the area row, and the supply check read 28.4 uA to 29.9 uA against the 28 uA that the margin leaves under 30 uA. The refusal named the best candidate by the prediction, with k1 = 0.49, and the k1 line, but the cause is the reset.

The reset loop carries half the current of the 10 uA cell into capacitances that the inversion target makes larger: at the same gm/ID the units are about twice the area (6.2 um2 against 3.24 um2), MF's gate and with it C_T grow (C1 sides of 16.9 um against 12.4 um), and each bank unit on PB has 39.5 um2 of gate against 20 um2. The loop rings after the bank starts and is still moving 1 us after EN. A study of the earlier point with NMOS units of 1 um by 8 um and the bank of 5 um by 4 um traced the -7.90 % at fs_hot of that point to the same cause: on the predict bench every branch current agreed with the prediction within 1.4 % once the reset was held 4 us, against -14.6 % in I_OUT at x = -0.5 after the specified 1 us, and the tables gave the schematic's device currents within 0.14 % at its own node voltages. The charge that the release left was (1 - k1) dV_FG - k2 dV_IREF, +4.13 mV at fs_hot, of which 1.72 mV came from IREF while the gate alone read 4.83 mV high, and at sf_hot the gate read 0.05 mV while IREF stood 6.1 mV low and the squarer moved by 7.2 points. The wake-up check of the sizing now reads that charge (Method, step 8).

Attempt 2 held the NMOS unit of 0.9 um by 6.9 um, MP1 and MPA and k1 = 0.5, and gave the bank the 3 um by 6.7 um unit, half the gate on PB, which the window's low end refuses (4.4 1/V at fs_hot against 4.5). The wake-up check on its schematic still read +3.04 mV at sf_hot, +2.59 mV at ff_hot_highc and +1.3 mV at tt, and its plan was 4532 um2. In the study above, NMOS units of 1 um by 4 um settled within 1 us at every corner run, but they sit at 24 1/V at x = -0.5 and predicted a squarer of +5.43 % at ff_hot_highc, past what k1 can trim. At 5 uA the 1 us reset of the specification and the square law at x = -0.5 therefore ask for opposite unit areas, and the area row is passed by both. What would have to change is the reset's time constant, by a faster start of the bank (a PB pull-down that stays armed until PB reaches its level) or by a smaller C_T than the k1 allowance admits, and neither is drawn. `release1:sizing_points` keeps the point with these figures.

### 20 uA

The first flow, `saaexpsizer flow pseudoexp -point design/pseudoexp_20u.point -j 4`, refused on the prediction: with NMOS units of 1.5 um by 3.2 um and MBH held at 0.9 um wide, MBH came out 1.95 um long and no longer tracked MB over the corners, and the exponential spread over 1.85 dB, from -0.98 dB at ss_cold_lowc to +0.87 dB at ff_hot_highc. MBH now takes the NMOS unit's width (Method, step 4, and section Units from the inversion level), and the spread of the same candidate fell to 1.05 dB (-0.53 dB to +0.55 dB), as at 10 uA. The units of 2 um by 4.3 um leave MA without headroom at sf_cold and 1.35 V in the reset (V_DS 0.197 V against a V_DSAT of 0.197 V), which the prediction refuses.

The second flow, with the same command, took about 11 min and refused on the supply row. Its three candidates with the units of 1.5 um by 3.2 um, the bank of 7 um by 3 um and MP1 and MPA of 5 um by 5.9 um met the margins on the schematic (squarer -3.40 % to +3.27 %, exponential within 0.58 dB) and the reset settled (0.000 mV), but the supply check read 128.6 uA to 129.2 uA at ss_cold and 1.5 V against the 118 uA that the margin leaves under 120 uA, and the boxes were 4225 um2 to 4291 um2, past the area row. The mismatch band reached 0.678 dB at ff_hot. The refusal then named the mismatch row, which the point holds open; it now names the supply row in that case (`size::refused_row`).

The enabled current at 20 uA is 6.43 I_O against 5.72 I_O at 10 uA, and the excess is the wake-up peak, which falls as PB and D1 carry more gate (section Supply attempts). The PMOS floors of the point are those of 10 uA, so at twice the current the bank and the mirror carry half the gate per microampere. Attempt 3 scaled the floors with I_O (40 um2 for the bank and 48 um2 for MP1 and MPA): the inversion window then needs bank units of 9.2 um or 10 um width by 4 um to 5 um, whose bulk axis the tables do not carry, and the tool refused with that reason before any simulation. Such units would also enlarge the well past a box that already stands 225 um2 over the area row. At 20 uA the cell therefore misses the area row with every unit that the inversion window admits, and the supply row with the floors of 10 uA. `release1:sizing_points` keeps the point with these figures.

## Area

The compact floor gives a bounding box of 56.57 um by 68.42 um, which sign-off measures as 3870.2 um2 (the sign-off run above) against 4000 um2. The previous sizing on the compact floor measured 3898.9 um2, and the floor before the compact one 12282 um2. The sized units MA to MPA have 670 um2 of gate and the MIM capacitors 1090 um2 of plate (4 times 12.4 um squared and 3 times 12.58 um squared). The aim of 3500 um2 was not reached, because the wake-up current asks for MP1 and MPA of 3 um by 8 um instead of 3 um by 4 um (section Supply attempts), which enlarges the well.

## Open points

- The sizing holds its margins on the prediction and on the schematic, and the schematic has none of the floating gate's wiring. The extracted squarer reads up to 1.58 points below its prediction at the main corners (ff_hot, 1.35 V) and 1.70 points below the schematic at ss_cold_lowc, where it keeps 0.82 points to the limit (-4.18 %).
- The mismatch row misses at ff_hot by 0.031 dB (-0.631 dB, the whole sign-off run of `.ci/run` on a fresh clone of commit 9f2a12c, 25 December 2026), and the long runs outside CI stand past the 0.5 dB kept for sampling at ss_cold and ff_hot (section Mismatch attempts).
- The enabled supply current keeps 1.55 uA (58.45 uA at ss_cold, 1.5 V, in the same run), and the wake-up's peak sets it.
- The charge that SR1 injects is checked at the nominal case only, where it is smallest; at the hot corners it is three to four times larger (section Other reference currents).
- No point other than the specification's has a cell closed on its extraction (sections Supply of 1.6 V to 1.8 V and Other reference currents).
- The charge-injection reading at several moments has not been run on this cell.
