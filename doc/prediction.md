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
| k1 at tt, 1.5 V, x = 0, from C1, C2 and 2/3 C_ox W L of MF | 0.4996 | 0.5006 | within 2 % |
| I_OUT in strong inversion, tt, 1.35 V, x = +0.5, square law with k1 = 0.4996 | 5.620 uA | 5.745 uA | 2.2 % apart, a listed miss |
| branches of the schematic at tt, 1.5 V after the specified wake-up | ngspice | | MB, MF, MBH, MBC, MPB, MPS, MPR, MH, SWG and SI1 within 5 %; MA, MAC, MAX, MP1 and MPA 8 % to 14 % high, listed misses |

The square-law check misses because the kit's curve at an inversion coefficient of 20 to 35 is not square law. With the supply at 1.35 V the mirrors add about 0.1 % to it. The branch misses are the I_OUT branches, which read high because the 1 us reset of the hand-sized cell does not finish (see below).

The solver tests stop on a supply of 1.1 V at ss_cold with the path that lacks headroom, on a missing table, a garbled design file and the kit name nokit, and when the iteration bound is set to 2. Each leaves the previous prediction file in place.

## Predicted against simulated

The figures below come from `signoff sim signoff/dblinear.toml predict -j 6` on the extracted netlist of the present layout, run on 24 December 2026 with this prediction. The predict bench wakes the cell from power-down (EN at 200 ns, RST falling 1 us later), holds x = 0 for 2 us, then x = -0.5, 0 and +0.5 for 1 us each, and reads each figure as its mean over the last 100 ns. The simulated value in the tables is the prediction times 1 + current_err_pct / 100. The tables were typed out by `tclsh doc/prediction_table.tcl build/predict/pseudoexp.tsv VALUES.CSV` from that run. The whole `signoff run` of `.ci/run` on a fresh clone of the same commit gave the same figures to the last digit shown.

#### tt vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.73 | 36.23 | -1.36 | 40.43 | 40.68 | +0.62 | 46.5 | 47.34 | +1.80 |
| I_EXP (uA) | 6.067 | 6.373 | +5.04 | 9.804 | 10.7 | +9.18 | 15.94 | 17.42 | +9.33 |
| I_OUT (uA) | 0.811 | 0.9632 | +18.77 | 2.68 | 3.13 | +16.78 | 5.745 | 6.487 | +12.92 |
| V_A (V) | 0.5455 | 0.5582 | +2.32 | 0.6546 | 0.6735 | +2.89 | 0.7632 | 0.7847 | +2.82 |
| V_IREF (V) | 0.8702 | 0.8703 | +0.01 | 0.8702 | 0.8702 | -0.01 | 0.8702 | 0.8701 | -0.01 |
| V_FG (V) | 0.706 | 0.7031 | -0.42 | 0.7608 | 0.7613 | +0.07 | 0.8152 | 0.8175 | +0.28 |
| V_PB (V) | 0.528 | 0.5289 | +0.17 | 0.5264 | 0.5255 | -0.17 | 0.5233 | 0.5217 | -0.30 |
| V_D1 (V) | 0.8114 | 0.7946 | -2.07 | 0.7151 | 0.6957 | -2.71 | 0.6313 | 0.6113 | -3.17 |

#### tt vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 37.03 | 36.4 | -1.72 | 40.75 | 40.8 | +0.13 | 46.86 | 47.44 | +1.24 |
| I_EXP (uA) | 6.107 | 6.353 | +4.03 | 9.847 | 10.62 | +7.86 | 15.99 | 17.29 | +8.13 |
| I_OUT (uA) | 0.8196 | 0.942 | +14.94 | 2.69 | 3.078 | +14.40 | 5.763 | 6.413 | +11.27 |
| V_A (V) | 0.5453 | 0.5555 | +1.88 | 0.654 | 0.6703 | +2.50 | 0.7626 | 0.7814 | +2.47 |
| V_IREF (V) | 0.8702 | 0.8703 | +0.01 | 0.8702 | 0.8701 | -0.01 | 0.8702 | 0.8701 | -0.01 |
| V_FG (V) | 0.7077 | 0.7041 | -0.51 | 0.7622 | 0.762 | -0.03 | 0.8166 | 0.8181 | +0.18 |
| V_PB (V) | 0.6811 | 0.6835 | +0.36 | 0.6798 | 0.6808 | +0.15 | 0.6779 | 0.6781 | +0.03 |
| V_D1 (V) | 0.9648 | 0.9519 | -1.35 | 0.8693 | 0.8536 | -1.80 | 0.7867 | 0.77 | -2.11 |

#### ss_cold vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.41 | 35.72 | -1.89 | 40.07 | 39.29 | -1.94 | 45.96 | 44.92 | -2.25 |
| I_EXP (uA) | 6.126 | 5.983 | -2.34 | 9.844 | 9.54 | -3.09 | 15.82 | 15.25 | -3.63 |
| I_OUT (uA) | 0.8777 | 0.789 | -10.10 | 2.736 | 2.57 | -6.09 | 5.722 | 5.421 | -5.26 |
| V_A (V) | 0.6085 | 0.6021 | -1.05 | 0.7005 | 0.6948 | -0.81 | 0.7908 | 0.7841 | -0.85 |
| V_IREF (V) | 0.8802 | 0.8816 | +0.16 | 0.8802 | 0.8814 | +0.14 | 0.8802 | 0.8814 | +0.14 |
| V_FG (V) | 0.7393 | 0.7371 | -0.30 | 0.786 | 0.7845 | -0.20 | 0.8319 | 0.8302 | -0.20 |
| V_PB (V) | 0.3767 | 0.375 | -0.46 | 0.3743 | 0.372 | -0.61 | 0.3704 | 0.3676 | -0.77 |
| V_D1 (V) | 0.5981 | 0.5992 | +0.20 | 0.5223 | 0.5218 | -0.10 | 0.4559 | 0.4557 | -0.04 |

#### ss_cold vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 37.04 | 35.98 | -2.85 | 40.74 | 39.39 | -3.30 | 46.69 | 44.86 | -3.93 |
| I_EXP (uA) | 6.204 | 5.898 | -4.93 | 9.94 | 9.281 | -6.63 | 15.94 | 14.79 | -7.25 |
| I_OUT (uA) | 0.9029 | 0.7327 | -18.85 | 2.771 | 2.427 | -12.42 | 5.772 | 5.179 | -10.27 |
| V_A (V) | 0.6092 | 0.5964 | -2.10 | 0.7007 | 0.688 | -1.80 | 0.7908 | 0.7764 | -1.83 |
| V_IREF (V) | 0.8802 | 0.8816 | +0.16 | 0.8802 | 0.8814 | +0.14 | 0.8802 | 0.8814 | +0.14 |
| V_FG (V) | 0.7421 | 0.7384 | -0.49 | 0.7885 | 0.7851 | -0.43 | 0.8342 | 0.8304 | -0.46 |
| V_PB (V) | 0.5329 | 0.5337 | +0.15 | 0.5316 | 0.5319 | +0.06 | 0.5296 | 0.5294 | -0.04 |
| V_D1 (V) | 0.7546 | 0.7637 | +1.21 | 0.6807 | 0.6873 | +0.98 | 0.6162 | 0.6232 | +1.13 |

#### ff_hot vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 36.9 | 36.58 | -0.88 | 40.58 | 41.96 | +3.40 | 46.92 | 49.85 | +6.23 |
| I_EXP (uA) | 5.925 | 6.775 | +14.34 | 9.628 | 11.96 | +24.26 | 16.03 | 19.92 | +24.26 |
| I_OUT (uA) | 0.7058 | 1.143 | +61.97 | 2.56 | 3.734 | +45.89 | 5.76 | 7.71 | +33.86 |
| V_A (V) | 0.4663 | 0.5068 | +8.68 | 0.5965 | 0.6511 | +9.15 | 0.7305 | 0.7941 | +8.71 |
| V_IREF (V) | 0.861 | 0.8598 | -0.14 | 0.861 | 0.8601 | -0.10 | 0.861 | 0.86 | -0.11 |
| V_FG (V) | 0.6647 | 0.6609 | -0.59 | 0.7293 | 0.733 | +0.50 | 0.7955 | 0.8042 | +1.10 |
| V_PB (V) | 0.717 | 0.7225 | +0.77 | 0.7157 | 0.7179 | +0.30 | 0.7136 | 0.7142 | +0.09 |
| V_D1 (V) | 1.078 | 1.03 | -4.41 | 0.9553 | 0.9075 | -5.00 | 0.848 | 0.7976 | -5.94 |

#### ff_hot vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 37.14 | 36.65 | -1.34 | 40.79 | 41.83 | +2.57 | 47.12 | 49.63 | +5.33 |
| I_EXP (uA) | 5.923 | 6.637 | +12.05 | 9.577 | 11.61 | +21.28 | 15.95 | 19.43 | +21.83 |
| I_OUT (uA) | 0.6952 | 1.065 | +53.17 | 2.525 | 3.551 | +40.65 | 5.71 | 7.457 | +30.59 |
| V_A (V) | 0.4642 | 0.4994 | +7.58 | 0.5937 | 0.6421 | +8.15 | 0.7277 | 0.7851 | +7.89 |
| V_IREF (V) | 0.861 | 0.8598 | -0.14 | 0.861 | 0.8601 | -0.11 | 0.861 | 0.86 | -0.11 |
| V_FG (V) | 0.666 | 0.6611 | -0.73 | 0.7302 | 0.7324 | +0.30 | 0.7964 | 0.8036 | +0.91 |
| V_PB (V) | 0.8687 | 0.8749 | +0.72 | 0.8675 | 0.8709 | +0.39 | 0.8656 | 0.8679 | +0.27 |
| V_D1 (V) | 1.232 | 1.189 | -3.42 | 1.109 | 1.068 | -3.77 | 1.002 | 0.9575 | -4.46 |

## Where the two part

The bank and bias figures agree. V_IREF, V_PB and V_FG are within 1.1 % at every corner, supply and x, and I_VDD within 3.9 % except at ff_hot and x = +0.5 (6.2 % at 1.35 V and 5.3 % at 1.5 V).

I_OUT, I_EXP, V_A and V_D1 part by more than 2 %, by up to 62 %, 24 %, 9.2 % and 5.9 %, all at ff_hot and 1.35 V. The cause is the unfinished reset. After the specified 1 us the bank gate PB is still moving at FF and 125 C, so the stored V_A0 is wrong and V_A follows it. The same bench with RST held 4 us after EN (the deck with `trel={ten+4u}`, run the same way outside CI) brings every voltage within 1.6 %, I_EXP within 2.3 % and I_VDD within 3.5 % at every corner and supply. I_OUT then reads 1.3 % to 3.7 % low at x = 0 and +0.5, and 6.8 % to 8.0 % low at x = -0.5, where V_A lies 4 mV to 7 mV under the prediction. On the schematic at tt and 1.5 V, with the same 4 us reset, I_OUT read 1.9 % above the prediction at x = -0.5, so that remaining part comes with the extraction. Its cause has not been isolated. The charge injection of SR1 and the extracted coupling of the floating gate, both outside the prediction, are the likely candidates.

The prediction row therefore stays open with the worst figure of the sign-off run, and the wake-up is repaired by the sizing.
