# Sizing of pseudoexp

`saaexpsizer size pseudoexp` writes the design file `design/pseudoexp.tcl` from the design point `design/pseudoexp.point`, the gm/ID tables and the prediction, and writes its report to `build/sizing/pseudoexp.md`. The design point holds I_O, the supply range, the margins asked for, the unit counts, the candidate units, the capacitor rule and the switches, header and logic as they stand. The design file says that it is generated and by which command, and `make` rebuilds the netlist, the layout and the views from it. The run below took about 3 minutes on 8 processors.

## Method

1. Every combination of the candidate NMOS unit, PMOS bank unit, MP1 and MPA unit and k1 is one candidate. The unit counts are held in their ratios: MA, MB, MF, MAC, MAX and MBC at 4, 4, 16, 4, 8 and 8 (MBC as four strings of two), MBH at 2, and MPB, MPS and MPR at 2, 8 and 4, with MP1 and MPA at 5 each. Every W lies on a width of the tables.
2. C_T is the smallest total that keeps C_P/C_T at the ratio of the design point, with C_P the gate capacitance of MF from the tables at the reset point and the wiring term. C1 then gives the k1 asked for at tt, k1 = (C1 + C_GD)/C_T, and C2 is the rest. Each is drawn as square units on a 0.02 um grid.
3. The prediction solves each candidate at tt, ss_cold and ff_hot at both supplies and at the six crossings at 1.35 V, at the 11 values of x, in parallel worker processes. A candidate without headroom at any of them drops out with the path that lacks it.
4. The length of MBH is tuned, on a 0.05 um grid from half to one and a half times the length of the NMOS unit, so that the exponential error is centred over every case, with I_MBH recomputed from the tables at the solved V_B and V_IEXP. The candidate is then solved again with that length.
5. A candidate meets the margins when the squarer at x = +0.5 lies within 5 % less the squarer margin and every exponential error within 0.75 dB less its margin, at every case. Only such a candidate gets the two transient checks below, steps 6 and 7.
6. The mismatch weights come from paired transients on the schematic at tt, 1.5 V and x = 0, after the specified wake-up, at the accurate tolerances. One run has a 1 mV source in the gate lead of every unit of one group, and one run has none. The sigma of I_EXP is the root sum of each weight times the group's V_T sigma, A_VT / sqrt(W L N), with A_VT of 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt). The mean gain error comes from the prediction, and the mean plus 3 sigma must stay under 0.6 dB less the gain margin. With the counts held, the report gives the smallest NMOS and PMOS unit areas that meet the same budget, from the Lagrange condition over the two unit areas.
7. The wake-up check runs the schematic at every case with the reset held 4 us, and compares V_FG 1 us after EN, when RST falls in the specified wake-up, with V_FG at the end of the long reset. The architecture asks for 0.1 mV.
8. The pick ranks the candidates in three tiers: those that meet the margins, the mismatch and the wake-up; those that miss only the wake-up; and the rest. In the first tier the smallest gate area wins, areas within 1 % count as equal, and the larger margin then decides. In a lower tier the smallest shortfall wins, each shortfall counted in parts of its own limit. When the best candidate misses a margin or the mismatch, the tool stops with its figures and writes nothing. When it misses only the wake-up, the tool writes the design and the report says so.
9. The report gives the headroom of every device on a path of the architecture's headroom table at ss_cold and the lowest supply (V_DS less V_DSAT, the least over the reset and x = -0.5 and +0.5), C_P/C_T and k1 at both MIM corners, the droop at ff_hot from the predicted leakage of SR1, the charge injection of SR1 estimated as half the channel charge of each device, and the wake-up figure of every case.

The tool sizes neither the logic nor the end of the bank-gate pull-down: they come from the design point's fixed block, and the pull-down still ends on the EN delay. The section Wake-up attempts below says why.

## Chosen sizes

| device | size | reason |
|---|---|---|
| MA, MB, MF, MAC, MAX, MBC | W 1 um, L 8 um | the only NMOS unit offered; units of 1 um by 4, 5 and 6 um met the margins in the tool's run with the wider candidate set and settle the reset within 0.1 mV on the schematic, but on their extracted netlists the reset drew more than the 60 uA of supply_enabled (section Wake-up attempts) |
| MPB, MPS, MPR | W 7 um, L 5 um | the bank of 10 um by 10 um units leaves MPR no headroom in the reset at fs_hot and 1.35 V (candidates 3 and 4 of the report below), and its 1400 um2 of gate slowed the wake-up of the first layout; the mismatch budget needs at least 11.8 um2 a unit; units of 5 um by 3 um and 5 um by 4 um were dropped with the shorter NMOS units (section Wake-up attempts) |
| MP1, MPA | W 9.2 um, L 9.2 um | their weights are under 0.06 %/mV, and the long channel keeps their output conductance low where A and D1 move across x |
| MBH | 2 units, W 0.9 um, L 7.3 um | the length that centres the predicted exponential error over every case |
| C1, C2 | 4 units of 19.4 um, 3 units of 20 um | k1 = 0.485 at tt, where the squarer spread between fs_hot (+) and ss_cold_lowc (-) is centred, at C_P/C_T = 0.129 (see below) |
| PDA, PDB, PUPB, PUD1, EN and RST inverters, DLEP | L 0.5 um | at 0.15 um each gate leaked up to 66 nA at 125 C in power-down |
| CDE | W 6 um, L 2 um | half the first layout's, because with the full CDE the smaller bank gate overshot under the longer pull-down, and a whole `signoff run` of that design on its extracted netlist, run during the sizing, read 84.9 uA in the reset at ss_cold and 1.5 V |

## Report of the run

The report of the run that wrote the design file follows, as the tool wrote it, apart from its title.

### Candidates

- candidate 1 (NMOS unit 1 8, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 7.45 um, C1 and C2 sides 19.5 um and 19.86 um, worst squarer +5.65 % at fs_hot 1.35, worst exponential -0.483 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1702 um2, misses
- candidate 2 (NMOS unit 1 8, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 7.3 um, C1 and C2 sides 19.4 um and 20.0 um, worst squarer +4.54 % at fs_hot 1.35, worst exponential -0.502 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1702 um2, mean plus 3 sigma of the gain error 0.377 dB (limit 0.550 dB), reset -1.998 mV from its final gate voltage at sf_hot 1.35 V, misses the wake-up
- candidate 3 (NMOS unit 1 8, PMOS unit 10 10, MP1 and MPA 9.2 9.2, k1 0.49): no solution, fs_hot, 1.35 V, reset: path VDD, MH, MPR, SWG lacks headroom (MPR has V_DS 0.356 V against V_DSAT 0.367 V)
- candidate 4 (NMOS unit 1 8, PMOS unit 10 10, MP1 and MPA 9.2 9.2, k1 0.485): no solution, fs_hot, 1.35 V, reset: path VDD, MH, MPR, SWG lacks headroom (MPR has V_DS 0.356 V against V_DSAT 0.367 V)
- chosen: candidate 2 (NMOS unit 1 8, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.485)

### Predicted transfer figures of the chosen candidate

| corner | VDD (V) | squarer at x = +0.5 (%) | exponential, least (dB) | exponential, greatest (dB) |
|---|---|---|---|---|
| tt | 1.35 | -0.77 | -0.250 | +0.260 |
| tt | 1.5 | -0.58 | -0.226 | +0.312 |
| ss_cold | 1.35 | -0.81 | -0.297 | +0.336 |
| ss_cold | 1.5 | -0.25 | -0.250 | +0.420 |
| ff_hot | 1.35 | -0.73 | -0.338 | +0.111 |
| ff_hot | 1.5 | -1.59 | -0.372 | +0.117 |
| sf_cold | 1.35 | -2.36 | -0.368 | +0.260 |
| sf_hot | 1.35 | -0.02 | -0.253 | +0.127 |
| fs_cold | 1.35 | -0.94 | -0.269 | +0.369 |
| fs_hot | 1.35 | +4.54 | +0.039 | +0.345 |
| ff_hot_highc | 1.35 | +2.83 | +0.005 | +0.454 |
| ss_cold_lowc | 1.35 | -4.10 | -0.502 | -0.015 |

### Mismatch

| group | change of I_EXP for +1 mV in its gate (%) |
|---|---|
| MA | +0.014 |
| MB | -0.440 |
| MF | -0.454 |
| MAC | -0.000 |
| MAX | +0.447 |
| MBH | +0.216 |
| MBC | +0.229 |
| MPB | +0.364 |
| MPS | -0.707 |
| MPR | +0.345 |
| MP1 | -0.054 |
| MPA | +0.052 |

The weights give a sigma of I_EXP of 0.995 % (0.0860 dB) with the chosen units. The prediction puts the mean gain error at x = 0 at -0.119 dB (tt, 1.5 V), so the mean plus 3 sigma is 0.377 dB against 0.550 dB (the limit of 0.6 dB less the margin). With the unit counts held, that budget is met by NMOS units of at least 2.55 um2 and PMOS bank units of at least 11.79 um2.

### Headroom at ss_cold, 1.35 V

| path | device | V_DS (V) | V_DSAT (V) | margin (V) |
|---|---|---|---|---|
| VDD, MH, MPS, node A, MF | MPS | 0.441 | 0.184 | +0.257 |
| VDD, MH, MPS, node A, MF | MF | 0.600 | 0.189 | +0.411 |
| VDD, MH, MPB, MBC | MBC | 0.411 | 0.299 | +0.111 |
| VDD, MH, MP1, MA | MA | 0.398 | 0.291 | +0.107 |
| VDD, MH, MPR, SWG | MPR | 0.364 | 0.184 | +0.180 |
| VDD, MH, MPA, node A | MPA | 0.441 | 0.186 | +0.256 |
| IEXP, MAX and MBH | MAX | 0.439 | 0.291 | +0.148 |
| IEXP, MAX and MBH | MBH | 0.439 | 0.294 | +0.145 |
| IOUT, MAC | MAC | 0.398 | 0.291 | +0.107 |

### Floating gate

C1 = 3.058 pF and C2 = 2.436 pF at the nominal MIM corner, C_P = 0.814 pF (gate of MF from the tables and 107 fF of wiring), C_P/C_T = 0.129. k1 = 0.4855 at tt; with every C_i 11.5 % high or low it moves to 0.4913 and 0.4767.

### Droop at ff_hot

| VDD (V) | x | leakage out of FG (pA) | change of V_FG in 100 us (mV) | change of I_EXP (%) |
|---|---|---|---|---|
| 1.35 | -0.5 | 4.8 | -0.077 | +0.035 |
| 1.35 | +0.0 | 12.3 | -0.195 | +0.088 |
| 1.35 | +0.5 | 26.8 | -0.425 | +0.193 |
| 1.5 | -0.5 | 0.4 | -0.006 | +0.003 |
| 1.5 | +0.0 | 0.8 | -0.013 | +0.006 |
| 1.5 | +0.5 | 1.8 | -0.029 | +0.013 |

### Charge injection of SR1

Half the channel charge of SR1N and SR1P, from the gate capacitance of the tables at tt, 1.5 V and the reset point, moves the floating gate by +0.250 mV at release. The allowance of the architecture is 0.4 mV.

### Wake-up

V_FG 1 us after EN, when RST falls in the specified wake-up, against V_FG after a reset held 4 us, on the schematic:

| corner | VDD (V) | V_FG short of its final value (mV) |
|---|---|---|
| tt | 1.35 | -0.865 |
| tt | 1.5 | -0.901 |
| ss_cold | 1.35 | -0.442 |
| ss_cold | 1.5 | -0.145 |
| ff_hot | 1.35 | -0.740 |
| ff_hot | 1.5 | -0.834 |
| sf_cold | 1.35 | -0.741 |
| sf_hot | 1.35 | -1.998 |
| fs_cold | 1.35 | -0.179 |
| fs_hot | 1.35 | -0.559 |
| ff_hot_highc | 1.35 | -1.436 |
| ss_cold_lowc | 1.35 | -0.079 |

The reset misses the 0.1 mV before RST falls (worst -1.998 mV at sf_hot, 1.35 V), and no candidate of the design point that meets the margins and the mismatch settles within it.

## Predicted against simulated

The simulated figures come from the whole `signoff run signoff/dblinear.toml` on the extracted netlist of this design, run on 24 December 2026 in this session. Each cell gives the predicted figure of the report, then the simulated one.

| corner | VDD (V) | squarer, predicted (%) | squarer, simulated (%) | exponential, predicted (dB) | exponential, simulated (dB) |
|---|---|---|---|---|---|
| tt | 1.35 | -0.77 | -3.32 | -0.250 to +0.260 | -0.406 to +0.175 |
| tt | 1.5 | -0.58 | -2.65 | -0.226 to +0.312 | -0.352 to +0.235 |
| ss_cold | 1.35 | -0.81 | -3.68 | -0.297 to +0.336 | -0.455 to +0.289 |
| ss_cold | 1.5 | -0.25 | -2.39 | -0.250 to +0.420 | -0.361 to +0.381 |
| ff_hot | 1.35 | -0.73 | -4.35 | -0.338 to +0.111 | -0.584 to -0.033 |
| ff_hot | 1.5 | -1.59 | -4.41 | -0.372 to +0.117 | -0.579 to -0.009 |

The settling (worst 1.039 us at ff_hot vdd=1.35), droop, supply_enabled (worst 59.44 uA at ss_cold vdd=1.5) and supply_powerdown (worst 119.9 nA at ff_hot vdd=1.5) rows, the gain_mismatch row (the 30 samples at tt span -0.459 dB to -0.034 dB as mean minus and plus 3 sigma, under 0.6 dB) and both faults of the specification were met in the same run.

The prediction of the squarer and of the exponential is systematically high against the extracted netlist, by 2.1 % to 3.6 % in the squarer and by up to 0.25 dB in the exponential. The schematic does not show this: the predict bench on the schematic at tt and 1.5 V (`signoff sim signoff/dblinear.toml predict --schematic`, run in this session) read I_OUT at x = +0.5 1.9 % above the prediction, so the offset comes with the extraction, and its cause has not been isolated (report "Prediction of pseudoexp"). The k1 candidates below 0.485 were taken out of the design point for this reason.

## Crossings

The transfer and wake benches ran once at the six crossings on the extracted netlist, outside CI, with `signoff sim signoff/crossings.toml transfer wake --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc --at vdd=1.35`:

| crossing | squarer (%) | exponential (dB) | settling, worst (us) | droop, worst (%) |
|---|---|---|---|---|
| sf_cold | -5.06 | -0.533 to +0.198 | 0.723 | 0.005 |
| sf_hot | -4.59 | -0.529 to -0.035 | 0.731 | 0.072 |
| fs_cold | -4.44 | -0.484 to +0.246 | 0.707 | 0.008 |
| fs_hot | -1.26 | -0.333 to +0.111 | 1.021 | 0.438 |
| ff_hot_highc | -2.18 | -0.307 to +0.224 | 0.751 | 0.086 |
| ss_cold_lowc | -8.18 | -0.741 to -0.063 | 0.711 | 0.009 |

The squarer misses at ss_cold_lowc and sf_cold, so open item release1:crossings stays with these figures.

## Wake-up attempts

The architecture asks the reset to settle within 0.1 mV of its final gate voltage before RST falls, at every corner and crossing, and asks for a level-driven end of the bank-gate pull-down where the EN delay cannot serve. The chosen cell misses this by up to 2.0 mV. Analysis and three attempts, all run in this session, follow. None of them gave a cell that settles within 0.1 mV and also keeps supply_enabled, a row that the chosen cell meets, so the design file keeps the chosen sizes and the figure stays unmet.

Analysis. On the schematic of the chosen cell at sf_hot and 1.35 V, V_FG rings after EN with a period of about 0.85 us and falls by a factor of about 11.5 each half period (+23.3 mV at 0.80 us, -2.0 mV at 1.20 us, +0.18 mV at 1.65 us from EN at 0.2 us). That is a pole pair near 1.5 MHz with a damping of about 0.6. An AC run at the reset operating point (EN and RST high, so the gate is not released) shows the same mode as a 1.4 dB peak at 1.04 MHz in V_B. The peak goes away when the bottom plate of C2 is held at a fixed voltage, when the gates of MPS and MPR are held, or when the gate of MPA is held; its frequency falls when 1 pF is added at PB or at B, and hardly moves for 1 pF at A, FG, D1 or VH. The mode is the loop from B through MBC to PB, through MPS and MPR to A, and back to B through C2, with the A-D1 loop adding gain. Its speed is set by the capacitance of PB and B, that is by the PMOS bank and by the NMOS units that hang on B. Ending the pull-down later or earlier only changes the size of the disturbance: doubling CDE took the worst case from -2.0 mV to -1.6 mV, and a pull-down of D1 on the same KICK made it -2.6 mV (schematic, the 12 cases of the wake-up check).

Attempt 1: smaller units, chosen by the tool. The design point offered NMOS units of 1 um by 8, 6, 5 and 4 um, PMOS bank units of 7 um by 5 um, 5 um by 4 um and 5 um by 3 um, both k1 values, and C_P/C_T of 0.12. The tool (with the wake-up check of step 7 in its pick) chose NMOS units of 1 um by 5 um, PMOS units of 5 um by 3 um and k1 = 0.49, with MBH of 4.9 um, C1 of 4 units of 16.5 um and C2 of 3 units of 17 um. Its wake-up check read 0.027 mV at worst, and the same check on the extracted netlist 0.044 mV. The whole `signoff run signoff/dblinear.toml` of that layout met the squarer (worst -4.40 % at ss_cold, 1.35 V), exponential (-0.680 dB), settling, gain_mismatch, supply_powerdown and droop rows, but the reset drew 96.8 uA at ss_cold and 1.5 V (limit 60 uA), and the prediction missed by -10.3 %. On the extracted netlist the EN delay holds the PB pull-down about 110 ns, against about 50 ns on the schematic, because the schematic netlist has no junction areas and the delay node's junctions slow it. With the bank gate 2.3 times smaller than the chosen cell's, PB fell to 0.40 V against a final 0.61 V, and the bank drew up to 150 uA for a moment.

Attempt 2: the end of the pull-down, on the extracted netlist of attempt 1. A CDE of 3 um or 1.5 um instead of 6 um gave 79.2 uA and 72.8 uA at ss_cold (1.35 V). No pull-down at all gave 63.5 uA at ss_cold and 1.5 V and left the reset 0.37 mV short at sf_cold. A level-driven end was tried by adding four devices to the extracted netlist, without their own parasitics: a PMOS bank unit with its gate on PB and its source on VH, loaded by 0.42 um by 8 um nfet_01v8 units in series with their gates on VDD, whose drain is a third input of the KICK NOR, so that the pull-down ends once the bank unit carries more than the load does. With three load units it ended the pull-down 70 ns to 100 ns after EN at every case, and the reset settled within 0.092 mV, but the reset still drew 66.8 uA at ss_cold and 1.5 V. One load of 0.42 um by 20 um stopped ngspice at ss_cold (the model's Pclm is negative there). What is left at ss_cold without any pull-down is the fall of D1 from VDD while A overshoots, on top of the 53 uA that the reset draws in its steady state at ss_cold, so the pull-down alone cannot bring these units under 60 uA.

Attempt 3: the next larger units. The tool's candidate with NMOS units of 1 um by 6 um and PMOS units of 5 um by 4 um (k1 = 0.49, C_P/C_T 0.12) settles within 0.060 mV on the schematic. Laid out and run with `signoff sim signoff/dblinear.toml supply` on its extracted netlist, the reset drew 79.1 uA at ss_cold and 1.5 V. With CDE at 3 um it drew 62.9 uA at ss_cold and 1.35 V, and the reset was 0.172 mV short at ff_hot_highc. With the level-driven end above added as well, it drew 60.4 uA at ss_cold and 1.35 V and was 0.27 mV short; without any pull-down, 61.7 uA at ss_cold and 1.5 V and 1.02 mV short. One header unit instead of six held the ss_cold peak at 1.35 V to 49.7 uA on attempt 1's netlist, but left 78.7 uA at ss_cold and 1.5 V.

The reset's steady current at ss_cold (about 53 uA, from MPB, MPS, MPR, MP1 and MPA with MPR steered into A) leaves about 7 uA of the supply row for the wake-up transient, and every faster bank tried overshoots by more than that. Meeting both figures needs a change of the reset itself, such as a lower reset current or a bank gate that is held near its final value in power-down, which is beyond this sizing. The runs of attempts 2 and 3 were exploratory and none of their netlists is kept: the devices of the level-driven end and the other changes were typed into copies of the extracted netlists, and apart from the 79.1 uA of `signoff sim`, each peak comes from the wake-up check's deck at the 12 cases (the mismatch bench with the reset held 4 us), read as the largest 100 ns mean between EN and 1 us after it, as the supply bench reads it.

## Area

The present floorplan gives a bounding box of 12163 um2. The devices alone have 1767 um2 of gate and the MIM capacitors 2705 um2 of plate. The floorplan still places the PMOS banks, the NMOS array and the MIM array side by side, so the area row stays open until the devices are placed under the MIM array, which is the next step.

## What misses

- Area: 12163 um2 against 4000 um2 (open item dblinear:spec:area). The sizing did not touch the floorplan.
- Prediction: -6.3 % at ff_hot and 1.35 V (open item dblinear:spec:prediction), in I_OUT at x = -0.5 and 0.
- Wake-up: the stored gate voltage is up to 2.0 mV short of its final value when RST falls (sf_hot, 1.35 V) against the 0.1 mV asked. The rows hold at every corner and supply of the specification. Three attempts (section Wake-up attempts) found no sizes and no end of the PB pull-down that settle within 0.1 mV and keep supply_enabled, so the figure stays unmet with its best value, and the level-driven end is not built into the cell. No row of the specification covers this, so it is not an item of `signoff/pending`.
- k1 allowance: C_P/C_T is 0.129 against 0.12, so k1 moves from 0.4855 to 0.4913 and 0.4767 across the MIM corners. This is not a row of the specification either, and the sizing issue stays open for it. At 0.12, the whole `signoff run` of the design with C1 of 4 units of 20.12 um and C2 of 3 units of 20.98 um, run in this session, read a supply peak of 60.5 uA at ss_cold and 1.5 V in the reset, over the 60 uA row.
- Crossings: the squarer reads -8.2 % at ss_cold_lowc and -5.1 % at sf_cold (open item release1:crossings).
