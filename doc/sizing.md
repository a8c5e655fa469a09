# Sizing of pseudoexp

`saaexpsizer size pseudoexp` writes the design file `design/pseudoexp.tcl` from the design point `design/pseudoexp.point`, the gm/ID tables and the prediction, and writes its report to `build/sizing/pseudoexp.md`. The design point holds I_O, the supply range, the margins asked for, the unit counts, the candidate units, the capacitor rule and the switches, header and logic as they stand. The design file says that it is generated and by which command, and `make` rebuilds the netlist, the layout and the views from it. The run below took about 3 minutes on 8 processors.

## Method

1. Every combination of the candidate NMOS unit, PMOS bank unit, MP1 and MPA unit and k1 is one candidate. The unit counts are held in their ratios: MA, MB, MF, MAC, MAX and MBC at 4, 4, 16, 4, 8 and 8 (MBC as four strings of two), MBH at 2, and MPB, MPS and MPR at 2, 8 and 4, with MP1 and MPA at 5 each. Every W lies on a width of the tables.
2. C_T is the smallest total that keeps C_P/C_T at the ratio of the design point, with C_P the gate capacitance of MF from the tables at the reset point and the wiring term. C1 then gives the k1 asked for at tt, k1 = (C1 + C_GD)/C_T, and C2 is the rest. Each is drawn as square units on a 0.02 um grid.
3. The prediction solves each candidate at tt, ss_cold and ff_hot at both supplies and at the six crossings at 1.35 V, at the 11 values of x, in parallel worker processes. A candidate without headroom at any of them drops out with the path that lacks it.
4. The length of MBH is tuned so that the exponential error is centred over every case, with I_MBH recomputed from the tables at the solved V_B and V_IEXP. The candidate is then solved again with that length.
5. A candidate meets the design point when the squarer at x = +0.5 lies within 5 % less the squarer margin and every exponential error within 0.75 dB less its margin, at every case. Among those that meet, the smallest gate area is chosen, areas within 1 % count as equal, and the larger margin then decides. When none meets, the tool stops with the best candidate's figures and writes nothing.
6. The mismatch weights come from paired transients on the schematic at tt, 1.5 V and x = 0, after the specified wake-up, at the accurate tolerances. One run has a 1 mV source in the gate lead of every unit of one group, and one run has none. The sigma of I_EXP is the root sum of each weight times the group's V_T sigma, A_VT / sqrt(W L N), with A_VT of 5.456 mV um (nfet_01v8_lvt) and 10.89 mV um (pfet_01v8_lvt). The mean gain error comes from the prediction, and the mean plus 3 sigma must stay under 0.6 dB less the gain margin, or the tool stops. With the counts held, the smallest NMOS and PMOS unit areas that meet the same budget are reported, from the Lagrange condition over the two unit areas.
7. The report gives the headroom of every device on a path of the architecture's headroom table at ss_cold and the lowest supply (V_DS less V_DSAT, the least over the reset and x = -0.5 and +0.5), C_P/C_T and k1 at both MIM corners, the droop at ff_hot from the predicted leakage of SR1, the charge injection of SR1 estimated as half the channel charge of each device, and the stored gate voltage 1 us after EN against its final value at every case, from a schematic run with the reset held 4 us.

The tool does not change the end of the bank-gate pull-down, which still follows the EN delay. A level-driven end is not built.

## Chosen sizes

| device | size | reason |
|---|---|---|
| MA, MB, MF, MAC, MAX, MBC | W 1 um, L 8 um | the only NMOS unit offered; a prediction of the first layout with L = 6 um, run by hand during the sizing and not kept, put the squarer at +5.5 % at tt and 1.35 V, because the array then leaves strong inversion |
| MPB, MPS, MPR | W 7 um, L 5 um | the bank of 10 um by 10 um units leaves MPR no headroom in the reset at fs_hot and 1.35 V (candidates 4 and 5 of the report below), and its 1400 um2 of gate slowed the wake-up of the first layout; the mismatch budget needs at least 11.8 um2 a unit |
| MP1, MPA | W 9.2 um, L 9.2 um | their weights are under 0.06 %/mV, and the long channel keeps their output conductance low where A and D1 move across x |
| MBH | 2 units, W 0.9 um, L 7.3 um | the length that centres the predicted exponential error over every case |
| C1, C2 | 4 units of 19.4 um, 3 units of 20 um | k1 = 0.485 at tt, where the squarer spread between fs_hot (+) and ss_cold_lowc (-) is centred, at C_P/C_T = 0.129 (see below) |
| PDA, PDB, PUPB, PUD1, EN and RST inverters, DLEP | L 0.5 um | at 0.15 um each gate leaked up to 66 nA at 125 C in power-down |
| CDE | W 6 um, L 2 um | half the first layout's, because with the full CDE the smaller bank gate overshot under the longer pull-down, and a whole `signoff run` of that design on its extracted netlist, run during the sizing, read 84.9 uA in the reset at ss_cold and 1.5 V |

## Report of the run

The report of the run that wrote the design file follows, as the tool wrote it, apart from its title.

## Candidates

- candidate 1 (NMOS unit 1 8, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.49): MBH L 7.45 um, C1 and C2 sides 19.5 um and 19.86 um, worst squarer +5.65 % at fs_hot 1.35, worst exponential -0.483 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1702 um2, misses
- candidate 2 (NMOS unit 1 8, PMOS unit 7 5, MP1 and MPA 9.2 9.2, k1 0.485): MBH L 7.3 um, C1 and C2 sides 19.4 um and 20.0 um, worst squarer +4.54 % at fs_hot 1.35, worst exponential -0.502 dB at ss_cold_lowc 1.35 x = 0.5, gate area 1702 um2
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

The reset misses the 0.1 mV before RST falls (worst -1.998 mV at sf_hot, 1.35 V). The pull-down of PB still ends on its EN delay; a level-driven end is not built.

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

## Area

The present floorplan gives a bounding box of 12163 um2. The devices alone have 1767 um2 of gate and the MIM capacitors 2705 um2 of plate. The floorplan still places the PMOS banks, the NMOS array and the MIM array side by side, so the area row stays open until the devices are placed under the MIM array, which is the next step.

## What misses

- Area: 12163 um2 against 4000 um2 (open item dblinear:spec:area). The sizing did not touch the floorplan.
- Prediction: -6.3 % at ff_hot and 1.35 V (open item dblinear:spec:prediction), in I_OUT at x = -0.5 and 0.
- Wake-up: the stored gate voltage is up to 2.0 mV short of its final value when RST falls (sf_hot, 1.35 V) against the 0.1 mV asked. The rows hold at every corner and supply of the specification, but the level-driven end of the pull-down is not built. No row of the specification covers this, so it is not an item of `signoff/pending`, and the sizing issue stays open for it.
- k1 allowance: C_P/C_T is 0.129 against 0.12, so k1 moves from 0.4855 to 0.4913 and 0.4767 across the MIM corners. This is not a row of the specification either, and the sizing issue stays open for it. At 0.12, the whole `signoff run` of the design with C1 of 4 units of 20.12 um and C2 of 3 units of 20.98 um, run in this session, read a supply peak of 60.5 uA at ss_cold and 1.5 V in the reset, over the 60 uA row.
- Crossings: the squarer reads -8.2 % at ss_cold_lowc and -5.1 % at sf_cold (open item release1:crossings).
