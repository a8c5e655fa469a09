# Prediction of pseudoexp

`saaexpsizer predict pseudoexp` solves the DC equations of the cell on the gm/ID tables and writes the pin currents and the labelled node voltages for each corner of the specification (tt, ss_cold, ff_hot), each supply (1.35 V and 1.5 V) and x = -0.5, 0 and +0.5. `make` writes them to `build/predict/pseudoexp.tsv`, with every branch current in `build/predict/pseudoexp-branches.tsv`, and the command prints them as a table. The predict bench `benches/predict.sp` holds the extracted netlist against this file in every sign-off run.

## Equations

Every device is the table curve of its unit, I_D = N W (I_D/W)(V_GS, V_DS, L), at its own terminal voltages, with the source taken at the lower terminal of an NMOS and the higher one of a PMOS. A string of series units (MBC) counts as one device of the summed length. Below the first V_DS of the table (10 mV) the channel is taken as linear. No square law enters anywhere.

The circuit is the netlist of the cell itself, every role of `lib/pseudoexp.tcl` with the sizes of `design/pseudoexp.tcl`, together with the bench around it: I_O into IREF, I_IN = x I_O into IIN, IEXP into two pfet_01v8_lvt diodes of 5 um by 1 um on a supply of their own, and IOUT held at the voltage of D1. The logic nodes sit at their rails in each state, so every off device of the logic, the power-down pull-ups and pull-downs and every off switch leak as the tables give at their V_GS, which reaches -1.2 V. This carries the leakage of the MPR drain switch, SR1 and SI2 into A, D1 and PB (design review, entry 19).

1. Reset, with RST high: SR1 ties the floating gate to A, so MF is diode-connected, MPR feeds A through SWR, and IIN is steered to IEXP. Kirchhoff's current law at VH, PB, IREF, A, D1, RD, IIN and IEXP gives the stored gate voltage V_A0 = V_FG.
2. Release: the floating gate keeps its charge, so

       V_FG = V_A0 + k1 (V_A - V_A0) + k2 (V_B - V_B0)
       k1 = (C1 + C_GD) / (C1 + C2 + C_GG + C_W),   k2 = C2 / (C1 + C2 + C_GG + C_W)

   where C_GG and C_GD are the gate and gate-drain capacitances of the 16 MF units from the tables, averaged between the reset and the active point, and C_W is the wiring term `cp_wiring_ff` of the design file. C1 and C2 come from the continuous MIM model of the kit at the corner's capacitor setting (nominal at tt, high at ss_cold, low at ff_hot).
3. Active, with RST low: the same node equations with SR1, SWR and SI2 off, SWG and SI1 on, and the floating gate bound as above.

Newton's method solves each state with a numerical Jacobian, a step of at most 0.1 V and node voltages held between VSS and VDD. It stops when no node moves by more than 1 nV, and it is bounded by a count of 80 iterations. Running out of them is an error. After each solution every device on a path of the architecture's headroom table (MPS, MF, MBC, MA, MPR, MPA, MAX, MBH and MAC) must have V_DS of at least its V_DSAT from the tables. Otherwise the command stops and names the path, for example `ss_cold, 1.1 V, reset: path VDD, MH, MPB, MBC lacks headroom (MBC has V_DS 0.025 V against V_DSAT 0.313 V)`.

The tables hold no body effect, because their bulk is tied to the source. The devices whose source leaves the bulk are the switches and the upper unit of each MBC string, which is why MBC is taken as one device of twice the length. The prediction leaves out the charge that SR1 injects at release, and it assumes that the reset has settled.

## Checks

`tests/predict.test` holds the hand checks and the tests of the solver. The known misses among them are listed, with their figures, in `tests/all.tcl`.

| check | hand or second figure | prediction | result |
|---|---|---|---|
| MIM unit of 20 um by 20 um, nominal | 812.05 fF | 812.05 fF | within 0.1 % |
| k1 of the first layout at tt, 1.5 V, x = 0, from C1, C2 and 2/3 C_ox W L of MF | 0.4996 | 0.5006 | within 2 % |
| I_OUT of the first layout in strong inversion, tt, 1.35 V, x = +0.5, square law with k1 = 0.4996 | 5.620 uA | 5.745 uA | 2.2 % apart, a listed miss |
| branches of the schematic of the sized cell at tt, 1.5 V after the specified wake-up | ngspice | | MB, MF, MBH, MBC, MPB, MPS, MPR, MH, SWG and SI1 within 5 %; MA, MAC and MAX 6.2 % to 6.3 % and MP1 and MPA 8.2 % high at x = -0.5, listed misses |

The square-law check misses because the kit's curve at an inversion coefficient of 20 to 35 is not square law. With the supply at 1.35 V the mirrors add about 0.1 % to it. The branch misses are the I_OUT branches at x = -0.5, where MA runs at an inversion coefficient near 2 (see below).

The solver tests stop on a supply of 1.1 V at ss_cold with the path that lacks headroom, on a missing table, a garbled design file and the kit name nokit, and when the iteration bound is set to 2. Each leaves the previous prediction file in place.

## Predicted against simulated

The figures below come from the whole `signoff run signoff/dblinear.toml` of the sized cell (report "Sizing of pseudoexp") on its extracted netlist, run on 24 December 2026 in this session with this prediction. The predict bench wakes the cell from power-down (EN at 200 ns, RST falling 1 us later), holds x = 0 for 2 us, then x = -0.5, 0 and +0.5 for 1 us each, and reads each figure as its mean over the last 100 ns. The simulated value in the tables is the prediction times 1 + current_err_pct / 100. The tables were typed out by `tclsh doc/prediction_table.tcl build/predict/pseudoexp.tsv VALUES.CSV` from that run.

#### tt vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.67 | 35.86 | -2.21 | 40.2 | 39.28 | -2.30 | 46.31 | 45.27 | -2.24 |
| I_EXP (uA) | 6.249 | 6.189 | -0.97 | 9.829 | 9.664 | -1.68 | 16.02 | 15.74 | -1.77 |
| I_OUT (uA) | 0.6971 | 0.6668 | -4.34 | 2.488 | 2.404 | -3.39 | 5.582 | 5.439 | -2.56 |
| V_A (V) | 0.535 | 0.532 | -0.56 | 0.646 | 0.6422 | -0.59 | 0.7583 | 0.754 | -0.57 |
| V_IREF (V) | 0.8702 | 0.8701 | -0.01 | 0.8702 | 0.8703 | +0.01 | 0.8702 | 0.8702 | +0.00 |
| V_FG (V) | 0.7058 | 0.7019 | -0.56 | 0.7599 | 0.756 | -0.51 | 0.8144 | 0.8108 | -0.45 |
| V_PB (V) | 0.5852 | 0.5854 | +0.04 | 0.5836 | 0.5833 | -0.05 | 0.5805 | 0.5799 | -0.11 |
| V_D1 (V) | 0.8216 | 0.8185 | -0.38 | 0.7221 | 0.7215 | -0.08 | 0.6348 | 0.634 | -0.14 |

#### tt vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.99 | 36.11 | -2.36 | 40.52 | 39.55 | -2.39 | 46.66 | 45.61 | -2.26 |
| I_EXP (uA) | 6.287 | 6.232 | -0.88 | 9.864 | 9.724 | -1.42 | 16.06 | 15.83 | -1.42 |
| I_OUT (uA) | 0.7034 | 0.6759 | -3.91 | 2.493 | 2.422 | -2.87 | 5.592 | 5.476 | -2.07 |
| V_A (V) | 0.5346 | 0.5319 | -0.51 | 0.6452 | 0.642 | -0.51 | 0.7575 | 0.754 | -0.46 |
| V_IREF (V) | 0.8702 | 0.8701 | -0.01 | 0.8702 | 0.8703 | +0.01 | 0.8702 | 0.8702 | +0.00 |
| V_FG (V) | 0.7075 | 0.7033 | -0.60 | 0.7614 | 0.7573 | -0.54 | 0.8159 | 0.8122 | -0.46 |
| V_PB (V) | 0.7385 | 0.7402 | +0.23 | 0.7373 | 0.7386 | +0.18 | 0.7354 | 0.7361 | +0.10 |
| V_D1 (V) | 0.9752 | 0.9733 | -0.19 | 0.8763 | 0.8768 | +0.06 | 0.7903 | 0.7901 | -0.03 |

#### ss_cold vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.44 | 35.78 | -1.81 | 39.96 | 39.2 | -1.90 | 45.9 | 44.99 | -1.97 |
| I_EXP (uA) | 6.304 | 6.27 | -0.54 | 9.89 | 9.756 | -1.36 | 15.93 | 15.65 | -1.79 |
| I_OUT (uA) | 0.7682 | 0.7332 | -4.56 | 2.561 | 2.476 | -3.33 | 5.58 | 5.419 | -2.89 |
| V_A (V) | 0.6001 | 0.5976 | -0.42 | 0.6938 | 0.6911 | -0.39 | 0.7872 | 0.784 | -0.40 |
| V_IREF (V) | 0.8802 | 0.8815 | +0.15 | 0.8802 | 0.8815 | +0.15 | 0.8802 | 0.8815 | +0.15 |
| V_FG (V) | 0.7394 | 0.7373 | -0.28 | 0.7856 | 0.7839 | -0.22 | 0.8315 | 0.83 | -0.18 |
| V_PB (V) | 0.4218 | 0.4197 | -0.49 | 0.4194 | 0.417 | -0.56 | 0.4155 | 0.4124 | -0.73 |
| V_D1 (V) | 0.6055 | 0.6026 | -0.47 | 0.5273 | 0.5248 | -0.47 | 0.4584 | 0.4559 | -0.54 |

#### ss_cold vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.94 | 36.16 | -2.10 | 40.48 | 39.64 | -2.08 | 46.47 | 45.52 | -2.05 |
| I_EXP (uA) | 6.366 | 6.337 | -0.45 | 9.959 | 9.868 | -0.91 | 16.02 | 15.82 | -1.26 |
| I_OUT (uA) | 0.7837 | 0.7514 | -4.12 | 2.581 | 2.517 | -2.48 | 5.611 | 5.491 | -2.13 |
| V_A (V) | 0.6002 | 0.5979 | -0.38 | 0.6935 | 0.6916 | -0.27 | 0.7867 | 0.7846 | -0.26 |
| V_IREF (V) | 0.8802 | 0.8815 | +0.15 | 0.8802 | 0.8815 | +0.15 | 0.8802 | 0.8815 | +0.15 |
| V_FG (V) | 0.7416 | 0.7391 | -0.34 | 0.7876 | 0.7855 | -0.25 | 0.8334 | 0.8317 | -0.20 |
| V_PB (V) | 0.5788 | 0.5789 | +0.02 | 0.5776 | 0.5773 | -0.05 | 0.5755 | 0.5745 | -0.17 |
| V_D1 (V) | 0.7625 | 0.7617 | -0.11 | 0.686 | 0.6849 | -0.17 | 0.619 | 0.6176 | -0.23 |

#### ff_hot vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.84 | 35.7 | -3.10 | 40.31 | 38.9 | -3.50 | 46.68 | 45.16 | -3.27 |
| I_EXP (uA) | 6.143 | 6.042 | -1.65 | 9.651 | 9.345 | -3.17 | 16.1 | 15.65 | -2.77 |
| I_OUT (uA) | 0.6044 | 0.5664 | -6.29 | 2.362 | 2.216 | -6.16 | 5.584 | 5.369 | -3.85 |
| V_A (V) | 0.4544 | 0.449 | -1.20 | 0.586 | 0.5775 | -1.46 | 0.7242 | 0.7157 | -1.19 |
| V_IREF (V) | 0.861 | 0.8597 | -0.15 | 0.861 | 0.8601 | -0.11 | 0.861 | 0.86 | -0.12 |
| V_FG (V) | 0.666 | 0.6586 | -1.11 | 0.7294 | 0.721 | -1.15 | 0.7955 | 0.7878 | -0.98 |
| V_PB (V) | 0.7887 | 0.7928 | +0.52 | 0.7875 | 0.7911 | +0.45 | 0.7854 | 0.7882 | +0.36 |
| V_D1 (V) | 1.089 | 1.083 | -0.50 | 0.9638 | 0.9699 | +0.63 | 0.8523 | 0.8555 | +0.37 |

#### ff_hot vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 37.05 | 35.88 | -3.15 | 40.49 | 39.08 | -3.47 | 46.85 | 45.37 | -3.15 |
| I_EXP (uA) | 6.147 | 6.059 | -1.43 | 9.607 | 9.348 | -2.70 | 16.02 | 15.66 | -2.22 |
| I_OUT (uA) | 0.596 | 0.5649 | -5.21 | 2.329 | 2.207 | -5.24 | 5.535 | 5.366 | -3.06 |
| V_A (V) | 0.4524 | 0.4478 | -1.01 | 0.5833 | 0.5761 | -1.25 | 0.7214 | 0.7145 | -0.96 |
| V_IREF (V) | 0.861 | 0.8597 | -0.15 | 0.861 | 0.8601 | -0.11 | 0.861 | 0.86 | -0.12 |
| V_FG (V) | 0.6674 | 0.6598 | -1.15 | 0.7304 | 0.722 | -1.15 | 0.7966 | 0.7889 | -0.96 |
| V_PB (V) | 0.9406 | 0.9453 | +0.50 | 0.9394 | 0.9438 | +0.47 | 0.9375 | 0.9415 | +0.42 |
| V_D1 (V) | 1.243 | 1.237 | -0.47 | 1.118 | 1.124 | +0.51 | 1.006 | 1.009 | +0.29 |

## Where the two part

Every voltage agrees within 1.5 %, I_VDD within 3.5 % and I_EXP within 3.2 % at every corner, supply and x. I_OUT is within 5 % at tt and ss_cold, but at ff_hot the extracted netlist reads it 5.2 % to 6.3 % below the prediction at x = -0.5 and 0, which keeps the prediction row open. The schematic does not show this offset. On the schematic at tt and 1.5 V (`signoff sim signoff/dblinear.toml predict --schematic`, and the same with a copy of the deck that holds RST 4 us, both run in this session), I_OUT read 6.2 %, 3.5 % and 1.9 % above the prediction at x = -0.5, 0 and +0.5 after the specified wake-up, and 4.5 %, 2.2 % and 0.9 % above it with RST held 4 us. The part at x = -0.5 that remains with the long reset is the prediction's own error where MA runs at an inversion coefficient near 2, and the extraction moves I_OUT down by a few percent at every corner. The cause of that shift has not been isolated. The charge injection of SR1 and the extracted coupling of the floating gate, both outside the prediction, are the likely candidates.

The hand-sized first layout parted much further in the whole sign-off run of that layout, by up to 62 % in I_OUT at ff_hot and 1.35 V, because its 1 us reset did not finish. With RST held 4 us (`signoff sim` of the predict bench with that deck, run in this session) its voltages came within 1.6 % and I_EXP within 2.3 %, but I_OUT still read 6.8 % to 8.0 % low at x = -0.5 on the extracted netlist. The sizing removed the unfinished reset from the sign-off figures.
