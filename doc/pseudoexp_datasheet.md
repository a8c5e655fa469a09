# pseudoexp datasheet

pseudoexp is a current-mode pseudo-exponential cell on SKY130. From a reference current I_O and an input current I_IN = x I_O it sinks I_EXP = I_O (1 + x + x^2/2), which follows I_O exp(x) within 0.75 dB for x from -0.5 to +0.5, and the squarer current I_OUT = (I_O/4)(1 + x)^2. Two matched NMOS devices and a floating gate coupled to their gates by MIM capacitors form the square law, so the cell holds its value on the floating gate's charge. A wake-up raises EN with RST high and I_O present, and RST falls 1 us later, which stores the gate. The output is then valid for the active window given under Operating limits, and a 1 us RST pulse renews it.

Every figure is of the extracted netlist (parasitic capacitances) of commit 95206ef, from the sign-off run `signoff run signoff/dblinear.toml` in `build/signoff/dblinear` of 25 December 2026 (signoff 1.6c, verdict OPEN), unless its section names another run. The section Sources lists the run of each figure. `saaexpsizer datasheet pseudoexp` wrote this datasheet and its figures (`make datasheet`).

## Pins

| pin | order in the subcircuit | kind | function |
|---|---|---|---|
| VDD | 1 | supply | 1.35 V to 1.5 V |
| VSS | 2 | ground | substrate and every NMOS source |
| EN | 3 | logic input | high enables the cell, low powers it down |
| RST | 4 | logic input | high resets the floating gate, low releases it |
| IREF | 5 | current input | I_O = 10 uA pushed into the pin and sunk by diode MB (node B) |
| IIN | 6 | current input | I_IN from -I_O/2 to +I_O/2 into the pin (x = I_IN / I_O) |
| IEXP | 7 | current output, sink | I_EXP = I_O (1 + x + x^2/2), the approximation of I_O exp(x) |
| IOUT | 8 | current output, sink | I_OUT = (I_O/4)(1 + x)^2, the squarer |

## Operating conditions

The rows of the specification hold under these conditions, at every corner below.

| condition | value |
|---|---|
| supply VDD | 1.35 V to 1.5 V |
| temperature | -40 C to 125 C |
| reference current I_O into IREF | 10 uA |
| x = I_IN / I_O | -0.5 to +0.5 |
| load of IEXP | a pfet_01v8_lvt diode of two units of W = 5 um and L = 1 um to its own VDD, the OTA's tail diode |
| voltage at IOUT | that of MA's drain (net D1) |
| wake-up | EN rises with RST high, RST falls at least 1 us later |
| arrival of I_O | present when EN rises |
| active window | at most the window of the corner under Operating limits, then a 1 us RST pulse |

| corner | process | VDD of the corner (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.5 | 27 | nominal |
| ss_cold | ss | 1.35 | -40 | high R, high C |
| ff_hot | ff | 1.5 | 125 | low R, low C |

Each row that depends on the supply is measured at 1.35 V and 1.5 V at every corner.

## Specification

The worst value of each row is the one closest to its limit over every corner, supply and point of the run, and the margin is its distance inside the limit (negative outside).

| row | measures | limit | worst | where | margin | status |
|---|---|---|---|---|---|---|
| squarer | squarer output I_OUT against (I_O/4)(1+x)^2 at x = +0.5 | -5 % to 5 % | -1.287 % | ff_hot, 1.35 V, x = +0.5 | 3.713 % | met |
| exponential | 20 log10 of I_EXP over I_O exp(x), at every x from -0.5 to +0.5 in steps of 0.1 | -0.75 dB to 0.75 dB | 0.6834 dB | ss_cold, 1.5 V, x = -0.5 | 0.06663 dB | met |
| gain_mismatch | Monte Carlo gain error 20 log10(I_EXP / I_O) at x = 0, fixed seeds | -0.6 dB to 0.6 dB | -0.6309 dB | ff_hot, mean less 3 sigma of 30 samples | -0.03093 dB | missed |
| settling | RST falling, 1 us after EN rose from power-down, to I_EXP within 1% of its final value, at x = -0.5, 0 and +0.5 | at most 2 us | 0.4305 us | ff_hot, 1.35 V, x = -0.5 | 1.569 us | met |
| supply_enabled | current into VDD while EN is high, during the reset and at x = -0.5, 0 and +0.5 after it | at most 60 uA | 58.45 uA | ss_cold, 1.5 V, during the reset | 1.549 uA | met |
| supply_powerdown | current into VDD with EN low and RST asserted | at most 200 nA | 51.48 nA | ff_hot, 1.5 V | 148.5 nA | met |
| area | layout bounding box | at most 4000 um2 | 3893 um2 | the bounding box of pseudoexp | 107.1 um2 | met |
| prediction | each pin current and labelled node voltage that the sizing tool predicts, against ngspice, at x = -0.5, 0 and +0.5 | -5 % to 5 % | -2.622 % | ff_hot, 1.35 V, I_OUT at x = -0.5 | 2.378 % | met |
| droop | change of I_EXP over a 100 us active window after settling | at most 1 % | 0.1795 % | ff_hot, 1.35 V, x = +0.5 | 0.8205 % | met (stretch) |

The supply_powerdown row counts the current into VDD alone. In power-down IEXP and IOUT still sink the leakage of their NMOS copies from their loads, which the row does not count.

The gain_mismatch row misses in this run. It stands among the open items of sign-off: misses at ff_hot on the extraction: the mean less and plus 3 sigma of 30 samples is -0.472 to +0.482 dB at tt, -0.580 to +0.568 dB at ss_cold and -0.631 to +0.186 dB at ff_hot, whole signoff run of d4f6906 on a fresh clone, 25 December 2026.

## Transfer

I_EXP against I_O exp(x) at each corner and supply (solid lines at the lower supply, dashed at the higher), after one wake-up at x = 0 with x then stepped by 0.1 and held 1 us a point (transfer bench):

![I_EXP against I_O exp(x)](datasheet/exponential.svg)

The error of the exponential in dB, with the row's limits:

![exponential error in dB](datasheet/exp_error.svg)

The squarer output I_OUT against (I_O/4)(1 + x)^2, read in the same run. The squarer row is specified at x = +0.5 only. At x = -0.5 I_OUT stands +26.9 % to +50.1 % off the square law over the corners and supplies:

![squarer](datasheet/squarer.svg)

## Wake-up

I_EXP at x = 0 (wake bench) and the current into VDD (supply bench, x = 0 through the reset, then -0.5, 0 and +0.5 for 1 us each) from power-down at 1.35 V. The supply current peaks while the bank gate is pulled down early in the reset, and I_EXP settles within the settling row after RST falls.

![wake-up](datasheet/wakeup.svg)

## Mismatch

The gain error at x = 0 over 300 Monte Carlo samples at tt and 1.5 V has a mean of +0.008 dB and a sigma of 0.140 dB, so the band of mean less and plus 3 sigma is -0.412 dB to +0.427 dB against the row's 0.6 dB. The samples are those of `signoff sim signoff/dblinear.toml mismatch --corner tt --samples 300`, run in `build/mc/tt300` on 25 December 2026 on the same extraction as the sign-off run.

![Monte Carlo histogram](datasheet/mc_histogram.svg)

The longer runs and other draws of the report "Characterisation of pseudoexp" (section Monte Carlo of the sized cell):

| run | samples | mean (dB) | sigma (dB) | band (dB) |
|---|---|---|---|---|
| tt, 1.5 V | 300 | +0.008 | 0.140 | -0.412 to +0.427 |
| ss_cold, 1.35 V | 100 | -0.006 | 0.167 | -0.507 to +0.495 |
| ff_hot, 1.5 V | 100 | -0.222 | 0.117 | -0.572 to +0.128 |
| tt, `--seed 1` | 30 | +0.046 | 0.114 | -0.297 to +0.388 |
| tt, `--seed 2` | 30 | +0.042 | 0.100 | -0.259 to +0.342 |
| tt, `--seed 3` | 30 | +0.028 | 0.121 | -0.335 to +0.391 |
| tt, `--seed 4` | 30 | +0.035 | 0.138 | -0.380 to +0.449 |
| tt, `--seed 5` | 30 | +0.004 | 0.133 | -0.395 to +0.404 |

## Crossings

The benches at the six crossings of process and temperature, on the extracted netlist, from the report "Sizing of pseudoexp" (section Crossings):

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

## Operating limits

These limits are not rows of the specification, so a user can break them while every row is met. Each was measured on the extracted netlist with a committed bench, outside CI, at 1.35 V for the window and at both supplies for the arrival of I_O.

| limit | tt | ss_cold | ff_hot |
|---|---|---|---|
| longest active window, I_EXP within 1 % of its value 2 us after release | 4.58 s | about 10.6 s (extrapolated) | 0.543 ms |
| longest active window, I_EXP within 0.75 dB of that value | over 10 s (a line gives 51.4 s) | over 10 s (a line gives 51.8 s) | 4.68 ms |
| longest active window, exponential inside its 0.75 dB row | over 10 s (a line gives 72.6 s) | over 10 s (a line gives 84.5 s) | 5.2 ms |
| I_EXP after a 1 us RST pulse at the end of the window, against its first settled value | +0.0006 % | +0.0002 % | +0.0004 % |
| latest arrival of I_O after EN rises, judged on the exponential alone, 1.35 V | 650 ns | 675 ns | 600 ns |
| latest arrival of I_O after EN rises, judged on the exponential alone, 1.5 V | 650 ns | 700 ns | 600 ns |

The latest arrival of I_O is judged on the exponential row alone, and the least over every corner and supply is 600 ns after EN rises. It does not hold the squarer row: with I_O 600 ns after EN the squarer reads +10.11 % at 1.35 V and +10.79 % at 1.5 V at ff_hot, past its row (`signoff sim build/limits/limits.toml arrival -j 2 --corner ff_hot,tt,ss_cold --at vdd=1.35,1.5 --at tio=6e-07`, with the arrival bench beside the sign-off configuration as `benches/limits.tcl` writes it, on commit 95206ef, 25 December 2026), so the rows of the specification hold with I_O present when EN rises (Operating conditions), as in the sign-off transfer bench. The wake bench holds a wake-up with I_O arriving 600 ns after EN at every corner and supply of sign-off, judged in CI by its settling and droop alone. A 1 us RST pulse renews the stored gate, so a longer active window is served by a refresh within the window of the corner. The time for which RST must stay high after VDD enters its range, and the voltage windows at IEXP and IOUT over which the rows hold, are not measured yet.

### Active window

`benches/window.sp` wakes the cell at 1.35 V as the wake bench does, with x applied from EN, holds the window with RST low and then raises RST for 1 us. I_EXP is read as the mean of the 100 ns before each time, against its value 2 us after release. The transient keeps Gear integration and the tolerances of sign-off, with the largest step of the table, which Gear's error control keeps short at the edges. A run at a ten times finer step checks it at each corner. A time marked as extrapolated lies past the simulated window and carries on the drift of the window's last half as a line. Such a line says little far past the window, so a time over three windows is given only as lying past the window, with the line's figure in parentheses. Made by `tclsh benches/limits.tcl window -j 2 -corner tt,ss_cold,ff_hot -vdd 1.35 -window 10000,10000,20 -gmin 1e-12,1e-18 -o doc/datasheet/window.tsv` (25 December 2026).

- ff_hot: x = +0.5, gmin 1e-18 S, change at the end of the window +43.9150 % at the step of the table, +43.9147 % at 0.1 us
- ss_cold: x = +0.5, gmin 1e-18 S, change at the end of the window -0.2154 % at the step of the table, -0.2270 % at 50 us
- tt: x = +0.5, gmin 1e-18 S, change at the end of the window +1.9467 % at the step of the table, +1.9697 % at 50 us

ngspice shunts every junction with gmin, 1e-12 S by default. With the default, I_EXP leaves 1 % after 23.1 ms, 9.98 ms and 0.55 ms at tt, ss_cold and ff_hot, and with gmin = 1e-18 S after 4.58 s, about 10.6 s (extrapolated) and 0.543 ms. Where the two differ, the shunt and not the leakage of SR1's junctions sets the drift of the floating gate, so the limits above are the runs at 1e-18 S.

| corner | x | gmin (S) | window simulated | largest step (us) | I_EXP settled (uA) | change at the end of the window (%) | to 1 % | to 0.75 dB | out of the row | after the RST pulse (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -0.5 | 1e-18 | 10 s | 500 | 6.3884 | +0.355 | 8.17 s | over 10 s (a line gives 180 s) | over 10 s (a line gives 272 s) | +0.0003 |
| tt | 0 | 1e-18 | 10 s | 500 | 9.9038 | +1.522 | 4.99 s | over 10 s (a line gives 82.2 s) | over 10 s (a line gives 92.3 s) | +0.0005 |
| tt | 0.5 | 1e-18 | 10 s | 500 | 15.9580 | +1.947 | 4.58 s | over 10 s (a line gives 51.4 s) | over 10 s (a line gives 72.6 s) | +0.0005 |
| ss_cold | -0.5 | 1e-18 | 10 s | 500 | 6.4742 | -0.887 | about 10.6 s (extrapolated) | over 10 s (a line gives 51.8 s) | over 10 s (a line gives 84.5 s) | +0.0002 |
| ss_cold | 0 | 1e-18 | 10 s | 500 | 10.0090 | -0.499 | about 15.3 s (extrapolated) | over 10 s (a line gives 91.9 s) | over 10 s (a line gives 92.8 s) | +0.0002 |
| ss_cold | 0.5 | 1e-18 | 10 s | 500 | 15.9050 | -0.215 | about 28.4 s (extrapolated) | over 10 s (a line gives 199 s) | over 10 s (a line gives 120 s) | +0.0000 |
| ff_hot | -0.5 | 1e-18 | 20 ms | 1 | 6.2826 | +26.373 | 1.07 ms | 8.43 ms | 5.2 ms | +0.0001 |
| ff_hot | 0 | 1e-18 | 20 ms | 1 | 9.6803 | +42.808 | 0.611 ms | 5.15 ms | 7.03 ms | +0.0003 |
| ff_hot | 0.5 | 1e-18 | 20 ms | 1 | 15.9020 | +43.915 | 0.543 ms | 4.68 ms | 6.64 ms | +0.0004 |
| tt | -0.5 | 1e-12 | 10 s | 500 | 6.3885 | -27.349 | 25.7 ms | 243 ms | 423 ms | +0.0005 |
| tt | 0 | 1e-12 | 10 s | 500 | 9.9038 | -53.168 | 80.1 ms | 648 ms | 580 ms | +0.0006 |
| tt | 0.5 | 1e-12 | 10 s | 500 | 15.9580 | +333.360 | 23.1 ms | 190 ms | 256 ms | +0.0006 |
| ss_cold | -0.5 | 1e-12 | 10 s | 500 | 6.4742 | +10.149 | 2.11 s | 9.16 s | 3.85 s | +0.0002 |
| ss_cold | 0 | 1e-12 | 10 s | 500 | 10.0090 | +786.420 | 21.4 ms | 177 ms | 175 ms | +0.0001 |
| ss_cold | 0.5 | 1e-12 | 10 s | 500 | 15.9050 | +469.810 | 9.98 ms | 84.2 ms | 118 ms | -0.0000 |
| ff_hot | -0.5 | 1e-12 | 20 ms | 1 | 6.2826 | +23.378 | 1.17 ms | 9.23 ms | 5.69 ms | +0.0001 |
| ff_hot | 0 | 1e-12 | 20 ms | 1 | 9.6803 | +40.300 | 0.643 ms | 5.42 ms | 7.39 ms | +0.0002 |
| ff_hot | 0.5 | 1e-12 | 20 ms | 1 | 15.9020 | +43.519 | 0.55 ms | 4.74 ms | 6.72 ms | +0.0004 |

### Arrival of I_O

`benches/arrival.sp` is the transfer bench with I_O rising a delay after EN as an ideal current step with a 1 ns edge, and the figure is the worst exponential error over its 11 points. The squarer is not judged. A grid of delays finds the first that leaves the row, and a bisection between it and the last delay inside narrows the limit to 25 ns. Made by `tclsh benches/limits.tcl arrival -j 2 -corner tt,ss_cold,ff_hot -vdd 1.35,1.5 -o doc/datasheet/arrival.tsv` (25 December 2026).

| corner | VDD (V) | latest arrival (ns) | worst error there (dB) | first arrival outside (ns) | worst error there (dB) | worst error with I_O 100 ns after EN (dB) |
|---|---|---|---|---|---|---|
| tt | 1.35 | 650 | +0.613 | 675 | +0.818 | +0.456 |
| tt | 1.5 | 650 | +0.713 | 675 | +0.916 | +0.558 |
| ss_cold | 1.35 | 675 | +0.527 | 700 | +0.809 | +0.571 |
| ss_cold | 1.5 | 700 | -0.556 | 725 | +0.864 | +0.683 |
| ff_hot | 1.35 | 600 | +0.676 | 625 | +0.898 | -0.324 |
| ff_hot | 1.5 | 600 | +0.737 | 625 | +0.953 | +0.384 |

## Area

| figure | value |
|---|---|
| bounding box of the layout | 3892.9 um2 |
| LEF macro | 56.57 by 68.69 um |

## Sources

| figures | run | commit | date |
|---|---|---|---|
| pins, specification, transfer, wake-up, area | `signoff run signoff/dblinear.toml`, `build/signoff/dblinear` | 95206ef | 25 December 2026 |
| Monte Carlo histogram | `signoff sim signoff/dblinear.toml mismatch --corner tt --samples 300`, `build/mc/tt300`, extracted netlist sha256 d6bc1f4ad89e126f | 95206ef (same extraction) | 25 December 2026 |
| active window | `tclsh benches/limits.tcl window -j 2 -corner tt,ss_cold,ff_hot -vdd 1.35 -window 10000,10000,20 -gmin 1e-12,1e-18 -o doc/datasheet/window.tsv`, extracted netlist sha256 d6bc1f4ad89e126f | 28b87a3 (design file) | 25 December 2026 |
| arrival of I_O | `tclsh benches/limits.tcl arrival -j 2 -corner tt,ss_cold,ff_hot -vdd 1.35,1.5 -o doc/datasheet/arrival.tsv`, extracted netlist sha256 d6bc1f4ad89e126f | 28b87a3 (design file) | 25 December 2026 |
| Monte Carlo runs, crossings | reports "Characterisation of pseudoexp" and "Sizing of pseudoexp" | as they state | as they state |

Figures drawn with gnuplot 6.0 patchlevel 2.
