# Prediction of pseudoexp

`saaexpsizer predict pseudoexp` solves the DC equations of the cell on the gm/ID tables and writes the pin currents and the labelled node voltages for each corner of the specification (tt, ss_cold, ff_hot), each supply (1.35 V and 1.5 V) and x = -0.5, 0 and +0.5. `make` writes them to `build/predict/pseudoexp.tsv`, with every branch current in `build/predict/pseudoexp-branches.tsv`, and the command prints them as a table. The predict bench `benches/predict.sp` holds the extracted netlist against this file in every sign-off run.

## Equations

Every device is the table curve of its unit, I_D = N W (I_D/W)(V_GS, V_DS, L), at its own terminal voltages, with the source taken at the lower terminal of an NMOS and the higher one of a PMOS. A string of series units (MBC) counts as one device of the summed length. A device with its drain or source on LV, the node of the level detector that ends the bank-gate pull-down, is left out: once the pull-down has ended, the REP units hold LV at VH with no V_DS, and the leakage of the off load LD and of PDLV is not carried. Below the first V_DS of the table (10 mV) the channel is taken as linear. No square law enters anywhere.

The circuit is the netlist of the cell itself, every role of `lib/pseudoexp.tcl` with the sizes of `design/pseudoexp.tcl`, together with the bench around it: I_O into IREF, I_IN = x I_O into IIN, IEXP into two pfet_01v8_lvt diodes of 5 um by 1 um on a supply of their own, and IOUT held at the voltage of D1. The logic nodes sit at their rails in each state, so every off device of the logic, the power-down pull-ups and pull-downs and every off switch leak as the tables give at their V_GS, which reaches -1.2 V. This carries the leakage of the MPR drain switch, SR1 and SI2 into A, D1 and PB (design review, entry 19).

1. Reset, with RST high: SR1 ties the floating gate to A, so MF is diode-connected, MPR feeds A through SWR, and IIN is steered to IEXP. Kirchhoff's current law at VH, PB, IREF, A, D1, RD, IIN and IEXP gives the stored gate voltage V_A0 = V_FG.
2. Release: the floating gate keeps its charge, so

       V_FG = V_A0 + k1 (V_A - V_A0) + k2 (V_B - V_B0)
       k1 = (C1 + W_A + C_GD) / C_T,   k2 = (C2 + W_B) / C_T,   C_T = C1 + W_A + C2 + W_B + C_GG + C_W

   where C_GG and C_GD are the gate and gate-drain capacitances of the 16 MF units from the tables, averaged between the reset and the active point, and W_A, W_B and C_W are the floating gate's wiring to A, to IREF and to the other nets, the terms `c1_wiring_ff`, `c2_wiring_ff` and `cp_wiring_ff` of the design file. The wiring does not follow the MIM corner. C1 and C2 come from the continuous MIM model of the kit at the corner's capacitor setting (nominal at tt, high at ss_cold, low at ff_hot).
3. Active, with RST low: the same node equations with SR1, SWR and SI2 off, SWG and SI1 on, and the floating gate bound as above.

Newton's method solves each state with a numerical Jacobian, a step of at most 0.1 V and node voltages held between VSS and VDD. It stops when no node moves by more than 1 nV, and it is bounded by a count of 80 iterations. Running out of them is an error. After each solution every device on a path of the architecture's headroom table (MPS, MF, MBC, MA, MPR, MPA, MAX, MBH and MAC) must have V_DS of at least its V_DSAT from the tables. Otherwise the command stops and names the path, for example `ss_cold, 1.1 V, reset: path VDD, MH, MPB, MBC lacks headroom (MBC has V_DS 0.025 V against V_DSAT 0.313 V)`.

The tables hold no body effect, because their bulk is tied to the source. The devices whose source leaves the bulk are the switches and the upper unit of each MBC string, which is why MBC is taken as one device of twice the length. That is an approximation whose error grows as the unit gets shorter: an ngspice operating point at tt with V_GS = 0.78 V and V_DS = 0.61 V gives 1.219 uA for a string of two 1 um by 5 um units, 1.276 uA for one 1 um by 10 um device (the prediction's figure) and 1.311 uA for two units solved on the tables without body effect, so the sized cell's MBC carries 4.5 % less than predicted (run by hand in the session of the sizing, not kept). The prediction leaves out the charge that SR1 injects at release, and it assumes that the reset has settled.

## Checks

`tests/predict.test` holds the hand checks and the tests of the solver. The known misses among them are listed, with their figures, in `tests/all.tcl`.

| check | hand or second figure | prediction | result |
|---|---|---|---|
| MIM unit of 20 um by 20 um, nominal | 812.05 fF | 812.05 fF | within 0.1 % |
| k1 of the first layout at tt, 1.5 V, x = 0, from C1, C2 and 2/3 C_ox W L of MF | 0.4996 | 0.5006 | within 2 % |
| I_OUT of the first layout in strong inversion, tt, 1.35 V, x = +0.5, square law with k1 = 0.4996 | 5.620 uA | 5.745 uA | 2.2 % apart, a listed miss |
| branches of the schematic of the sized cell at tt, 1.5 V after the specified wake-up | ngspice | | MB, MBH, MBC, MPB, MPS, MPR, MH, SWG and SI1 within 5 %; MA, MAC and MAX 10.0 % and 5.1 % low at x = -0.5 and 0, MP1 and MPA 8.5 % and 5.3 % low, MF 6.2 % low at x = -0.5, listed misses |
| a device on LV, the level detector's node, tied to VH | none, by construction | no current | `predict-ties`, which also checks that MPB beside it carries current |

The square-law check misses because the kit's curve at an inversion coefficient of 20 to 35 is not square law. With the supply at 1.35 V the mirrors add about 0.1 % to it. The branch misses follow the MBC strings, which carry 4.5 % less than the prediction's one device of twice the length (section Equations); the bank that they set runs low against the bench's I_O and I_IN, and the miss grows towards x = -0.5, where MA also runs near an inversion coefficient of 2.

The solver tests stop on a supply of 1.1 V at ss_cold with the path that lacks headroom, on a missing table, a garbled design file and the kit name nokit, and when the iteration bound is set to 2. Each leaves the previous prediction file in place.

## Predicted against simulated

The figures below come from the whole `signoff run signoff/dblinear.toml` of the sized cell (report "Sizing of pseudoexp") on its extracted netlist, run on 24 December 2026 in the session that wrote the design file, with this prediction. The predict bench wakes the cell from power-down (EN at 200 ns, RST falling 1 us later), holds x = 0 for 2 us, then x = -0.5, 0 and +0.5 for 1 us each, and reads each figure as its mean over the last 100 ns. The simulated value in the tables is the prediction times 1 + current_err_pct / 100. The tables were typed out by `tclsh doc/prediction_table.tcl build/predict/pseudoexp.tsv VALUES.CSV` from that run.

#### tt vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 37.69 | 36.01 | -4.47 | 41.19 | 39.5 | -4.12 | 47.2 | 45.68 | -3.21 |
| I_EXP (uA) | 6.247 | 6.143 | -1.65 | 9.81 | 9.713 | -0.99 | 15.9 | 15.99 | +0.54 |
| I_OUT (uA) | 0.8546 | 0.8027 | -6.07 | 2.637 | 2.587 | -1.89 | 5.68 | 5.721 | +0.72 |
| V_A (V) | 0.5216 | 0.5178 | -0.74 | 0.6074 | 0.6057 | -0.29 | 0.694 | 0.695 | +0.15 |
| V_IREF (V) | 0.7804 | 0.7804 | -0.00 | 0.7804 | 0.7805 | +0.00 | 0.7804 | 0.7805 | +0.00 |
| V_FG (V) | 0.654 | 0.6474 | -1.02 | 0.6962 | 0.6905 | -0.82 | 0.7387 | 0.7343 | -0.60 |
| V_PB (V) | 0.6173 | 0.6208 | +0.57 | 0.6157 | 0.6187 | +0.49 | 0.6126 | 0.6152 | +0.42 |
| V_D1 (V) | 0.8074 | 0.8068 | -0.08 | 0.7163 | 0.7147 | -0.22 | 0.6323 | 0.6278 | -0.71 |

#### tt vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 38.11 | 36.35 | -4.62 | 41.65 | 39.9 | -4.20 | 47.7 | 46.17 | -3.20 |
| I_EXP (uA) | 6.313 | 6.218 | -1.51 | 9.901 | 9.835 | -0.66 | 16.02 | 16.18 | +0.96 |
| I_OUT (uA) | 0.8739 | 0.8263 | -5.45 | 2.668 | 2.635 | -1.26 | 5.728 | 5.804 | +1.32 |
| V_A (V) | 0.522 | 0.5185 | -0.67 | 0.6075 | 0.6063 | -0.19 | 0.694 | 0.6958 | +0.26 |
| V_IREF (V) | 0.7804 | 0.7804 | -0.00 | 0.7804 | 0.7805 | +0.00 | 0.7804 | 0.7805 | +0.00 |
| V_FG (V) | 0.6558 | 0.6489 | -1.05 | 0.6978 | 0.692 | -0.84 | 0.7402 | 0.7358 | -0.61 |
| V_PB (V) | 0.7706 | 0.7755 | +0.64 | 0.7694 | 0.774 | +0.60 | 0.7675 | 0.7714 | +0.50 |
| V_D1 (V) | 0.96 | 0.9604 | +0.04 | 0.8697 | 0.869 | -0.09 | 0.7871 | 0.783 | -0.53 |

#### ss_cold vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 37.51 | 35.86 | -4.39 | 40.99 | 39.38 | -3.92 | 46.82 | 45.4 | -3.02 |
| I_EXP (uA) | 6.271 | 6.198 | -1.16 | 9.833 | 9.803 | -0.31 | 15.77 | 15.93 | +1.04 |
| I_OUT (uA) | 0.9113 | 0.8588 | -5.76 | 2.692 | 2.66 | -1.18 | 5.656 | 5.721 | +1.15 |
| V_A (V) | 0.5869 | 0.5839 | -0.51 | 0.6601 | 0.6597 | -0.07 | 0.7328 | 0.735 | +0.29 |
| V_IREF (V) | 0.8053 | 0.8063 | +0.13 | 0.8053 | 0.8063 | +0.13 | 0.8053 | 0.8063 | +0.13 |
| V_FG (V) | 0.6962 | 0.6911 | -0.73 | 0.7325 | 0.7287 | -0.53 | 0.7686 | 0.7659 | -0.35 |
| V_PB (V) | 0.4491 | 0.4508 | +0.38 | 0.4468 | 0.448 | +0.28 | 0.4429 | 0.4432 | +0.07 |
| V_D1 (V) | 0.5952 | 0.5939 | -0.21 | 0.5229 | 0.5194 | -0.67 | 0.4565 | 0.4504 | -1.32 |

#### ss_cold vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 38.06 | 36.31 | -4.59 | 41.59 | 39.91 | -4.05 | 47.49 | 46.04 | -3.06 |
| I_EXP (uA) | 6.362 | 6.297 | -1.03 | 9.956 | 9.96 | +0.04 | 15.93 | 16.17 | +1.48 |
| I_OUT (uA) | 0.9403 | 0.8916 | -5.19 | 2.738 | 2.723 | -0.54 | 5.726 | 5.826 | +1.76 |
| V_A (V) | 0.5876 | 0.5848 | -0.47 | 0.6604 | 0.6605 | +0.01 | 0.733 | 0.7358 | +0.39 |
| V_IREF (V) | 0.8053 | 0.8063 | +0.13 | 0.8053 | 0.8063 | +0.13 | 0.8053 | 0.8063 | +0.13 |
| V_FG (V) | 0.6982 | 0.6928 | -0.77 | 0.7344 | 0.7303 | -0.56 | 0.7704 | 0.7676 | -0.36 |
| V_PB (V) | 0.6066 | 0.6101 | +0.57 | 0.6054 | 0.6084 | +0.49 | 0.6033 | 0.6055 | +0.35 |
| V_D1 (V) | 0.7519 | 0.7522 | +0.04 | 0.6813 | 0.679 | -0.34 | 0.6167 | 0.6117 | -0.81 |

#### ff_hot vdd=1.35

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 38.02 | 35.93 | -5.48 | 41.45 | 39.22 | -5.37 | 47.65 | 45.6 | -4.30 |
| I_EXP (uA) | 6.216 | 6.064 | -2.46 | 9.692 | 9.463 | -2.36 | 15.97 | 15.91 | -0.40 |
| I_OUT (uA) | 0.7985 | 0.7337 | -8.12 | 2.539 | 2.434 | -4.16 | 5.677 | 5.654 | -0.41 |
| V_A (V) | 0.444 | 0.4375 | -1.47 | 0.5434 | 0.5384 | -0.92 | 0.6472 | 0.6459 | -0.21 |
| V_IREF (V) | 0.7515 | 0.7505 | -0.13 | 0.7515 | 0.7506 | -0.11 | 0.7515 | 0.7506 | -0.11 |
| V_FG (V) | 0.605 | 0.5947 | -1.71 | 0.6534 | 0.6437 | -1.48 | 0.7038 | 0.6957 | -1.14 |
| V_PB (V) | 0.8261 | 0.8344 | +1.01 | 0.8249 | 0.8327 | +0.95 | 0.8228 | 0.8298 | +0.85 |
| V_D1 (V) | 1.066 | 1.066 | -0.04 | 0.9554 | 0.9591 | +0.39 | 0.8495 | 0.8476 | -0.22 |

#### ff_hot vdd=1.5

| | x = -0.5 predicted | simulated | error (%) | x = +0.0 predicted | simulated | error (%) | x = +0.5 predicted | simulated | error (%) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| I_VDD (uA) | 38.33 | 36.2 | -5.55 | 41.78 | 39.53 | -5.38 | 48.01 | 45.98 | -4.23 |
| I_EXP (uA) | 6.257 | 6.113 | -2.30 | 9.735 | 9.54 | -2.01 | 16.03 | 16.03 | +0.03 |
| I_OUT (uA) | 0.807 | 0.7468 | -7.47 | 2.549 | 2.461 | -3.48 | 5.694 | 5.706 | +0.20 |
| V_A (V) | 0.4438 | 0.4378 | -1.36 | 0.5429 | 0.5386 | -0.79 | 0.6467 | 0.6463 | -0.06 |
| V_IREF (V) | 0.7515 | 0.7505 | -0.13 | 0.7515 | 0.7506 | -0.11 | 0.7515 | 0.7506 | -0.11 |
| V_FG (V) | 0.6066 | 0.596 | -1.74 | 0.6548 | 0.645 | -1.50 | 0.7052 | 0.6971 | -1.14 |
| V_PB (V) | 0.9778 | 0.9868 | +0.92 | 0.9767 | 0.9854 | +0.89 | 0.9749 | 0.983 | +0.84 |
| V_D1 (V) | 1.218 | 1.218 | -0.03 | 1.108 | 1.111 | +0.32 | 1.002 | 1 | -0.19 |

## Where the two part

Every voltage agrees within 1.8 % at every corner, supply and x, and I_EXP within 2.5 %. I_VDD reads 3.0 % to 5.6 % below the prediction and I_OUT up to 8.1 % below it (ff_hot, 1.35 V, x = -0.5), which keeps the prediction row open. The schematic shows the same: the predict bench on the schematic (`signoff sim signoff/dblinear.toml predict --schematic --corner tt,ff_hot --at vdd=1.35`, run in the same session on the design of the first sizing run of that session, which differs from this one only by a few fF of capacitor) read I_VDD 4.7 % and 5.7 % low and I_OUT at x = -0.5 10.5 % and 13.2 % low at tt and ff_hot.

The cause that was found is the MBC string (section Equations). Its 4.5 % shortfall lowers the bank current, so V_PB sits 0.4 % to 1.0 % above the prediction and the reset stores V_A about 8 mV below the predicted V_A0 (0.7737 V against 0.7816 V on the schematic at tt, 1.35 V), while I_O and I_IN come from the bench at their full values. How much of the larger miss of I_OUT at x = -0.5 comes from this and how much from the prediction's own error where MA runs near an inversion coefficient of 2 has not been split. Giving the tables a series string of two units, or a body-effect axis, is the next step for the prediction.

The hand-sized first layout parted much further in the whole sign-off run of that layout, by up to 62 % in I_OUT at ff_hot and 1.35 V, because its 1 us reset did not finish. The sizing removed the unfinished reset from the sign-off figures.
