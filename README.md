# saaexpsizer

saaexpsizer sizes, draws and signs off a current-mode pseudo-exponential cell on SKY130, and the fully differential OTA whose tail it feeds. Together they make a gain stage whose gain is linear in dB and which wakes from a 1.35 V supply within a few microseconds.

## The cell

The exponential cell `pseudoexp` follows "A New Current-Mode Pseudo-Exponential Circuit with an N-th Order Approximation" (C. Popa), section 2.1. Two matched NMOS devices MA and MB carry I_OUT and I_O, and a floating gate coupled to their gates by two MIM capacitors drives MF, four units of the same device. The loop through MF sets I_OUT = (I_O/4)(1 + x)^2 with x = I_IN/I_O, and the output is I_EXP = I_O (1 + x + x^2/2).

Before each active window the cell is reset at x = +1. While RST is high, SR1 ties the floating gate to node A so that MF is diode-connected, IIN is steered to IEXP and MPR adds I_O to node A. SR1 opens first when RST falls, and the MPR drain switch and the IIN steering follow 40 ns to 114 ns later, through the delay chain behind RSTI. The table gives the delay from RSTI falling to RSTDB rising, both at VDD/2, on the schematic (`tclsh benches/release_delay.tcl` on the netlist of commit 5778e9d, 25 December 2026). RSTB rises 0.5 ns to 0.8 ns before RSTI falls, so SR1 is open once RSTI has fallen. MPR then keeps running into VSS through SWG, so its off drain switch sees V_A on both sides and does not leak into node A at 125 C. A pfet_01v8 header cuts both PMOS banks off in power-down, and the outputs IEXP and IOUT are NMOS sinks.

| corner | VDD (V) | SR1 open to MPR switch and steering (ns) |
|---|---|---|
| tt | 1.5 | 49.1 |
| tt | 1.35 | 77.7 |
| ss_cold | 1.35 | 113.7 |
| ss_cold | 1.5 | 60.6 |
| ff_hot | 1.5 | 39.9 |
| ff_hot | 1.35 | 54.5 |

| pin | kind | function |
|---|---|---|
| VDD | supply | 1.35 V to 1.5 V |
| VSS | ground | substrate and sources |
| EN | logic input | high enables the cell |
| RST | logic input | high resets the floating gate |
| IREF | current input | I_O = 10 uA into diode MB (node B) |
| IIN | current input | I_IN from -I_O/2 to +I_O/2 |
| IEXP | current output | I_EXP, sunk |
| IOUT | current output | I_OUT, sunk |

Every size is written once, in `design/pseudoexp.tcl`, which `saaexpsizer size pseudoexp` generates from the design point `design/pseudoexp.point`. The tool `bin/saaexpsizer` reads that file and writes the netlist `cells/pseudoexp.spice` and a Magic script that draws the whole cell with the kit's device generators, routes it in metal 1 and metal 2, and places the MIM capacitors over the devices. The NMOS devices sit in a P+ ring on VSS and every PMOS device in one N well with its N+ ring on VDD. Each block holds its common-centroid arrays in columns, the series strings abutted, and a row of the small switches and logic gates next to the bus band between the blocks, where their tracks are short. Buses run only over the span of the tracks they join, and the MIM array covers the NMOS block, the band and part of the well. The placement, the routing and the capacitor array are in `lib/floor.tcl`, `lib/route.tcl` and `lib/mim.tcl`. The script names the GDS and LEF that it writes relative to the project root, where Magic runs, so a copy of the tree builds into its own copy. Magic writes the GDS under `build/` and the LEF. The netlist, the LEF and the xschem symbol are committed, and `make views` renews them.

The report "First sign-off run of pseudoexp" gives the checks, the area and the floating-gate wiring of the first layout, the report "Characterisation of pseudoexp" gives every figure of the specification with the run that made it, the manuals "gm/ID and V_T tables" and "Prediction of pseudoexp" describe the device tables and the prediction, the manual "Coefficients of the n-th order exponential" gives the combination of the cells for the higher orders, the table "Design review" lists each finding of the architecture's review with what covers it, and the datasheet "pseudoexp datasheet" gives the pins, the specification with the worst figure of each row and the operating limits. All seven are under `doc/`.

## Symbol

`saaexpsizer views pseudoexp` writes the xschem symbol `cells/pseudoexp.sym` from the ports and their directions in `lib/pseudoexp.tcl`, the list that also opens the subcircuit of the netlist. The pin boxes follow the subcircuit's order, which is the order in which xschem lists an instance's nets, with the inputs on the left, the outputs on the right, VDD on top and VSS at the bottom. Each pin carries the direction of its kind in the pin table (`inout` for the supplies, `in` for the inputs, `out` for the outputs). The instance is netlisted as `@name @pinlist @symname`, a call of the subcircuit `pseudoexp`. The cell has no xschem schematic, so the symbol is a `type=subcircuit` with `spice_primitive=true`, and xschem writes the call alone instead of an empty subcircuit of its own. A deck that uses the symbol must include `cells/pseudoexp.spice` itself. `-sym FILE` writes the symbol elsewhere, and `make` writes `build/views/pseudoexp.sym`, which sign-off compares with the committed one.

`tests/symbol.test` netlists the hand-written testbench `tests/cases/symbol_bench.sch` with xschem in batch mode, with its own HOME and xschemrc in a scratch folder, and simulates that netlist with `cells/pseudoexp.spice` at tt and 1.5 V, from power-down through the wake-up. At x = 0 and 1.3 us after the release, I_EXP must lie within 10 % of I_O and I_OUT within 15 % of I_O/4. The test read 10.07 uA and 2.70 uA, so I_OUT sits 8 % above I_O/4 (commit that adds the symbol, 25 December 2026). Copies of the symbol with IREF and IIN or with IEXP and IOUT exchanged must fail both the pin order and the currents. The test also requires xschem to load and save the symbol unchanged, so the symbol carries the version line of the installed xschem, and it fails when xschem is missing.

## Tables

`saaexpsizer tables` runs the hand-written control script `sim/sweep.ctl` once for each device and corner, in its own folder and with one ngspice thread, on the continuous models of the kit's combined library that sign-off also simulates with, and writes `build/tables/DEVICE/CORNER.tsv` with I_D/W, gm/I_D, gds/I_D, V_T, V_DSAT, the gate capacitances and the inversion coefficient over a V_GS sweep at several V_DS for every unit W and L of `sim/plan.tcl`. The units of the devices whose source leaves the bulk are swept again at six reverse biases of the bulk, up to 1.5 V: the switches, and a grid of widths and lengths over which the sizing chooses the NMOS unit (an MBC string's upper unit), the bank unit and MP1 and MPA behind the header (nfet_01v8_lvt of 0.9 um to 2 um by 2 um to 10 um, pfet_01v8_lvt of 2 um to 7 um by 2 um to 12 um). The devices are nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt, pfet_01v8 and nfet_01v8, and the corners tt, ss_cold and ff_hot of the specification with sf and fs at -40 C and 125 C. `-device`, `-corner` (comma-separated lists), `-j` (runs at once, the number of processors by default) and `-o` narrow a run.

Beside each text table the run writes a compact store, `CORNER.store`, in single precision with each unit as one block, reads it back and compares every number with the text. Every lookup reads the store: it checks that the text beside it is the one it was written from, and reads only the blocks of the units that it needs. `saaexpsizer tables -check` compares every store with its text again. `lib/tables.tcl` interpolates the stores and answers the inverse questions of sizing, and refuses every point outside them, a V_SB outside a unit's axis among them. `doc/tables.md` describes the tables and shows where the design's units operate. It and its figures under `doc/tables/` are written by `saaexpsizer tabledoc` from built tables, so `make tabledoc` renews them.

| table run, 35 jobs (`saaexpsizer tables`) | wall time | text | stores |
|---|---|---|---|
| before the V_SB axis (commit 5b29260) | 49 s | 395 MB | none |
| with the V_SB axis and V_GS from -1.8 V (the commits after 5b29260 up to this one) | 72 s, 551 MB resident in the largest job | 624 MB | 203 MB |
| with the bulk axis over the grid of units that the sizing may choose (this commit, `-j 2` on 2 of 8 processors shared with sizing runs) | 652 s | 1.2 GB | 391 MB |

## Prediction

`saaexpsizer predict pseudoexp` solves the cell's DC equations on the tables, for the reset and then the active state at x = -0.5, 0 and +0.5, at each corner of the specification and at the lowest and highest supply of the design file (`param vdd_min` and `vdd_max`, which the sizing writes from the design point). Every device is taken at its own V_SB, each unit of an MBC string is a device of its own with the node between them solved, and the floating gate carries its wiring to A, to IREF and to every net that moves at the release. It writes the pin currents and the voltages of A, IREF, FG, PB and D1 to `build/predict/pseudoexp.tsv` (every branch current beside it), each line with its corner, I_O and supply, and prints them. The predict bench refuses a run whose corner, I_O or supply has no line in the file, so a bench at another I_O cannot read as a prediction miss. `-corner` takes any corner of the specification or a crossing (sf_cold, sf_hot, fs_cold, fs_hot, ff_hot_highc, ss_cold_lowc), `-vdd` any supplies up to 1.8 V in place of the design file's, and `-o` names the file. A loop without headroom stops with the path that lacks it. The manual "Prediction of pseudoexp" under `doc/` gives the equations and the comparison with the predict bench.

| prediction, one process on an idle 8-core machine, wall time and largest resident memory | one corner and supply (tt, 1.35 V) | every corner and supply |
|---|---|---|
| text tables, MBC as one device (commit 5b29260 with its own tables) | 6.3 s, 508 MB | 25.7 s, 1317 MB |
| stores, body effect, strings and moving nets (this commit) | 0.62 s, 17 MB | 3.5 s, 28 MB |

## Sizing

`saaexpsizer size pseudoexp` writes `design/pseudoexp.tcl` from the design point `design/pseudoexp.point` (I_O, the supply range and the enabled supply row, the margins asked for, the wiring of the floating gate, the unit counts, the inversion target of each unit, the k1 values to try and the switches, header and logic as they stand), the tables and the prediction. Every supply, corner and I_O that it uses comes from the design point and the corners of the tables. The cases are tt, ss_cold and ff_hot at both supplies of the `supply` line and the six crossings at the lowest, and the nominal case is tt at the highest supply, where the specification's table puts its typical corner. C1 is sized for the k1 asked for at the nominal case. The mismatch row is held at each of its corners, tt and ff_hot at the highest supply and ss_cold at the lowest, with weights from paired transients at that corner and the mean of the schematic corrected by the offset that the last extraction read there (the design point's `mean_offset` line, which the flow writes). The design file records I_O and both supplies, so the prediction answers the point's own supplies.

The units come from the point's I_O and an inversion target per role (`inversion nmos_unit gm_id 4.5 21.5 area 3.17 offer 2`): at every corner of the tables and V_DS = 0.45 V, the unit's gm/ID must stay at or under the high end at its least current, so that MA stays in the square law at x = -0.5, and at or over the low end at its greatest, so that V_DSAT fits the headroom of the reset at the lowest supply. The area is the floor that mismatch sets for the NMOS unit and that the wake-up current sets for the bank and for MP1 and MPA, whose gate on PB and D1 no inversion level sees. For each width of the tables the tool takes the least L on a 0.1 um grid that holds the high end and the area, keeps those that hold the low end and whose lengths carry the bulk axis in the tables, and offers the given number of least area. The report lists every width with its gm/ID at tt and at the extreme corners and why it was offered or not, and a target that no unit reaches is refused with its line. A `candidates ROLE {W L} ...` line lists units by hand instead, for studies and tests. At an I_O other than the specification's 10 uA the point must state the enabled supply row (`supply_limit`, in uA), at most 60 uA times I_O / 10 uA, and the reset current of the branches, 5.5 I_O, with the supply margin must fit under it before any sizing starts.

For every combination of candidate units the tool sizes C1, solves the cell at every case, tunes the length of MBH on the predicted exponential curve, plans the layout and keeps the figures with the plan's bounding box. The candidates that hold the squarer and exponential rows with the margins are then checked in order of their box, smallest first, until one meets every check. For each, the transfer bench runs on the schematic at every case, MBH is centred on that transfer, because the prediction reads a few tenths of a dB off at some corners, and the squarer and exponential margins are held again on the schematic. The other checks are the mismatch row with weights from paired transients, and, by transients on the schematic, the charge injection of SR1, the charge that the reset leaves on the floating gate when RST falls before it has settled, from the gate and IREF against a 4 us reset, and the enabled supply current with the current that charges the banks' gates at the wake-up. The tool reports the headroom at ss_cold and the lowest supply, the floating-gate capacitances with the wiring of the design point, the droop, the injection and the wake-up at every case. The report goes to `build/sizing/pseudoexp.md`, and nothing is written when the sizing fails. The manual "Sizing of pseudoexp" under `doc/` gives the method, the result and the run times.

A design point can hold the mismatch row open (`open gain_mismatch REASON`) while it stands in `signoff/pending`. The sizing then ranks a candidate that misses only that row with those that meet every check, so it writes a cell instead of refusing, and the report gives the band of each corner. The sizing first checks that every table and its store exist, and stops once with the list of those that are missing. It then prints a line as each candidate's prediction starts, as each check of a candidate starts, and as each case of a check ends, for example `size: candidate 3 of 18, checks, case 5 of 12 (ff_hot 1.5 V)`. A refusal names the line of the design point to change, with the direction and the figure behind it. When the squarer spreads over the cases by more than the window that k1 can trim, the NMOS unit line is named. When the spread fits but the squarer lies outside the window, the k1 line is named with the direction. The MBH count, the bank and mirror units, the switches and the supply are named in the same way for the exponential, the mismatch, the supply current, the injection and the headroom.

`saaexpsizer flow pseudoexp` (`make size`) closes the sizing on the extraction. After the sizing it centres MBH on the prediction, which carries the floating gate's wiring, over the rows that MBH moves, and fixes a grid of five lengths 0.05 um apart around that length. MBH is drawn in a slot as long as the longest of them (`param mbh_slot_l` of the design file), so that a new length of MBH moves no other device. Each pass then draws the cell in a copy of the tree under `build/flow/`, extracts it and runs the transfer bench on the extraction at every corner and supply (`signoff sim signoff/dblinear.toml transfer`). It renews the wiring and coupling lines from the extraction, and centres MBH on the extracted transfer. The length kept is the one of the grid with the largest least margin over the exponential at every case and the band of the mismatch row (the extracted mean at x = 0 and 3 sigma of the sizing's weights) at tt and ff_hot at the highest supply and ss_cold at the lowest, each in parts of its limit less the margin. The nominal transfer is used, never a Monte Carlo mean, which would tune the cell to sign-off's seeds. The next pass holds k1 with the renewed wiring, so C1 and C2 may change by a grid step.

The flow has converged when MBH's centred length repeats the drawn one and the renewed wiring moves every predicted row, the squarer, the exponential and the gain error at x = 0, by less than a tenth of its margin. A judgement of single coupling terms would stop at once, because couplings of 0.14 fF to 0.21 fF move by more than 10 % from routing alone. The flow stops after three passes, or when MBH's lengths alternate with a settled wiring, with the figures of each pass, and writes nothing then. It then runs the drawn cell's transfer on the schematic at the corners of the mismatch row and writes the extraction's offset from it into the design point (`mean_offset`), and takes the gain error at x = 0 apart by cause at each of those corners (`lib/budget.tcl`): the MIM corner acting on k1, the floating gate's wiring, the leakage of the switches that are off, the charge that SR1 leaves, and the rest of the prediction, each the predicted gain error with the cause less that without it, their sum held against the extraction. On convergence it writes the cell of the last pass, as drawn and extracted, with the wiring of its own extraction, into the design file, renews the wiring and coupling lines of the design point, appends the passes to the report, and then writes the views (`make views`) and the two fault patches. For a design file other than `design/pseudoexp.tcl` (`-o`) the views are left alone. `-dir` names the folder of the passes.

A new design point becomes a signed-off cell in these steps, each run from the project root.

1. `make tables` builds the tables, about 11 min on 2 processors.
2. `make size` (or `bin/saaexpsizer flow pseudoexp -j N`, with `-point FILE` for another point) sizes the cell, closes it on its extraction and writes the design file, the design point's wiring, the report, the netlist, the symbol, the LEF and the two fault patches. It is run by hand and never by `make`.
3. `make STALE_FIT=1`, then `signoff run signoff/dblinear.toml`. The committed fit of the Verilog-A model belongs to the previous design file, so a plain `make` stops (see Verilog-A model); in this run the model bench's goal and the model's `[[rebuilt]]` entry fail, as the model is still the previous cell's.
4. `make fit` renews `models/pseudoexp.fit` and `models/pseudoexp.va` from that run. Then `make` and `signoff run signoff/dblinear.toml` again, which must end in SIGNOFF PASS, or in SIGNOFF OPEN with every miss in `signoff/pending`. A new design file therefore costs two whole sign-off runs.
5. The design point, the design file, the netlist, the symbol, the LEF, the two patches, the fit and the model are committed together.

`saaexpsizer size pseudoexp` alone writes the design file and the report without drawing (steps of the flow by hand: `make views`, `sh tests/faults/make_design_faults.sh`, `make STALE_FIT=1`, `signoff sim signoff/dblinear.toml transfer`, then `saaexpsizer wiring` on `build/signoff/dblinear/netlists/pseudoexp.spice`, whose printed `wiring` and `coupling` lines go into the design point before the sizing is run again). A point that differs from the specification (`design/pseudoexp_1v8.point` for a 1.6 V to 1.8 V supply, `design/pseudoexp_5u.point` and `design/pseudoexp_20u.point` for I_O of 5 uA and 20 uA) runs the flow in a copy of the tree, and is signed off there with its own configuration (`signoff/pseudoexp_1v8.toml`, `signoff/pseudoexp_5u.toml`, `signoff/pseudoexp_20u.toml`), built there with `make STALE_FIT=1`, as the committed fit belongs to `design/pseudoexp.tcl`. Its design file is not committed, because `design/pseudoexp.tcl` is the cell that the project signs off.

`saaexpsizer wiring pseudoexp -netlist FILE` reads the floating gate's wiring to A, to IREF and to other nets from an extraction, and the part of the last that lies on each net which moves at the release or with x. `-check` fails when one stands more than 10 % off the design file, or when a moving net with 0.1 fF or more is not in the design file.

## Verilog-A model

`models/pseudoexp.va` is the cell as a user sees it at its pins, module `pseudoexp_va` with the subcircuit's pin order (VDD VSS EN RST IREF IIN IEXP IOUT). With EN low it draws the power-down current from VDD and its outputs carry no current, though the cell's IEXP and IOUT still sink the leakage of their NMOS copies from their loads in power-down, which the model leaves out. While RST is high with EN high it stands in the reset, at x = +1 with IIN steered to IEXP through a switch resistance, and its outputs sink the reset levels. After the release I_EXP and I_OUT are I_O (c0 + c1 x + c2 x^2) with x = I_IN/I_O, I_O the current into IREF and I_IN the current into IIN, each reached with a first-order time constant (a `ddt` on an inner node). IREF is a diode to VSS that carries the fit's I_O at the cell's V(IREF) (its slope, `vslope` = 0.1 V per e-fold, is not fitted, as sign-off runs one I_O), IIN a resistor to the voltage of node A at x = 0 with the slope of V(A) against I_IN, and IEXP and IOUT sink their current times tanh(V/`vsat`), `vsat` = 0.1 V, which stands for the V_DSAT of the NMOS copies. The supply current follows the reset level and a quadratic in x after it, scaled with I_O. The integer parameter `corner` picks the coefficients (0 tt, 1 ss_cold, 2 ff_hot); its default -1 takes the fit corner nearest the simulator's temperature (27 C, -40 C, 125 C), as the specification pairs process and temperature, which is how the model bench runs it. The supply interpolates every coefficient linearly in V(VDD, VSS) between 1.35 V and 1.5 V and holds the nearer outside.

The coefficients come from `models/pseudoexp.fit`, which `tclsh sim/fit/fit_model.tcl RUNDIR` (`make fit`, RUN=build/signoff/dblinear by default) writes after a whole sign-off run from its benches on the extracted netlist: least squares of I_EXP/I_O and I_OUT/I_O over the 11 points of the transfer waveforms (each I_EXP checked against `exp_err_db` of `spec/values.csv`), the reset levels from the same waveforms at the release, V(IREF) and V(A) from the predict bench (no bench records V(IIN) itself; IIN is joined to A through the steering gate after release), the time constant from the wake bench's `settle_us` as that of a first-order step of the same height into the same 1 % band, and the supply currents of the supply bench. The fit refuses a run that is not whole or that judged another `cells/pseudoexp.spice` than the committed one, and is stamped with the sha256 of `design/pseudoexp.tcl`. The fit's largest miss at the 11 points is 0.20 % for I_EXP and 0.77 % for I_OUT (ff_hot, 1.5 V), on the run of commit d4f6906 that the committed fit was made from.

`make` types the model out on every run (`bin/saaexpsizer model pseudoexp -o build/models/pseudoexp.va`, from the design file and the committed fit, never from a sign-off run) and compiles it with OpenVAF to `build/models/pseudoexp.osdi`, which sign-off loads in every simulation (`[spice] osdi`). A fit whose stamp is not the sha256 of the design file stops it with a message that names both. `make STALE_FIT=1` writes the model from such a fit all the same, with a line that marks it stale, so that sign-off can run on a new design file to renew the fit from; the marked model never equals the committed one, so its `[[rebuilt]]` entry fails. `make fit` renews the committed model with the fit.

## Coefficients

An exponential of order N is built from N second-order cells, whose outputs are (I_O/4) a_k(x) with a_k(x) = x^(k-1) (1 + x)^2 ("A New Current-Mode Pseudo-Exponential Circuit with an N-th Order Approximation", section 2.2). `saaexpsizer coefficients N` derives in exact rationals the combination of a_1 ... a_(N-1) and the remainder p x + q that gives every power x^2 ... x^N and the N-th order exponential, for N from 2 to 20. It prints the mirror gains of the cells' outputs, of I_IN and of I_O, their signed counts of the smallest common unit within a largest count (`-max`, 64 by default), and the error in dB over x from -0.5 to +0.5 of the series and of the rounded counts against exp(x). `-o FILE` writes the table as TSV for the fifth-order converter. The derived remainders of x^4 and x^5, -(4x + 3) and +(5x + 4), differ from the ones that the reference prints, which are only compared. The manual "Coefficients of the n-th order exponential" under `doc/` gives the derivation and the tables of the orders 2 to 6.

## The OTA

The fully differential OTA `fdota` takes the current that the cell's IEXP sinks through its PMOS diode MD, and a copy of half of it is the tail of a PMOS input pair in weak inversion, so that its transconductance follows I_EXP. NMOS loads are driven by a continuous-time common-mode feedback whose native followers and replica are compared with VDD/2 from a divider of high-value poly resistors. The report "The OTA" under `doc/` gives the circuit, the sizes and the figures of the schematic. `design/fdota.tcl` is written by hand for now, and `saaexpsizer netlist fdota` writes `cells/fdota.spice` from it, which `make` rebuilds and sign-off compares with the committed one. The sizing and the prediction of the OTA are not built yet. Sign-off runs its benches `ota_tracking.sp` and `ota_supply.sp` (rows ota_gm_tracking and ota_supply_enabled, stretch rows measured on the schematic). `ota_loop.sp` reads the loop rows with the loop-gain probe and runs through `signoff/ota_loop.toml`, because the differential loop gain stays under 0 dB at ff_hot, where no phase margin can be read. `ota_predict.sp`, which has no prediction to read, is not in the configuration either (open item release1:ota_sizing). `make` also writes `build/views/fdota_cmcut.spice` (`saaexpsizer netlist fdota -cut cmc`), the OTA with the common-mode loop open at the CMFB's output, for the loop bench.

| pin | kind | function |
|---|---|---|
| VDD | supply | 1.35 V to 1.5 V, the OTA's own |
| VSS | ground | substrate and sources |
| EN | logic input | high enables the OTA, on the cell's EN |
| INP, INN | inputs | differential input, common mode VDD/2 |
| OUTP, OUTN | outputs | differential output, 1 pF each, common mode VDD/2 |
| ITAIL | current | gate and drain of MD, joined to the cell's IEXP |

## Testbenches

The four benches under `benches/` are plain ngspice decks that sign-off runs on the extracted netlist at each corner and supply. Each starts from power-down, raises EN, and lets RST fall 1 us later. The decks write their waveforms with `wrdata`, and `benches/post.tcl` prints the figures from them with the measurements in `lib/measure.tcl`. Every current is read as its mean over the 100 ns before the measuring time, and every bench runs with `method=gear reltol=1e-5 abstol=1e-14 chgtol=1e-18`, because the default trapezoidal integration makes the branch currents of the cell ring from step to step.

| bench | rows |
|---|---|
| `transfer.sp` | squarer, exponential |
| `wake.sp` | settling, droop, with I_O on from the start at x = -0.5, 0 and +0.5, and at x = 0 with I_O 100 ns after EN and at the latest arrival judged on the exponential alone that the datasheet's operating limits give (`tlatest`); the late cases are judged by settling and droop alone |
| `supply.sp` | supply_enabled, supply_powerdown |
| `mismatch.sp` | gain_mismatch |
| `predict.sp` | prediction, against `build/predict/pseudoexp.tsv` |
| `model.sp` | model, the Verilog-A model against the cell in one deck, with the transfer bench's stimulus; a stretch row whose worst value (`iexp_worst_pct`, the largest \|I_EXP error\| over x) a `[[goal]]` holds within 2 % |

Runs outside CI:

    signoff sim signoff/dblinear.toml mismatch --corner tt --samples 300 -j 2 --out build/mc/tt300    # Monte Carlo for the datasheet
    signoff sim signoff/ota_loop.toml ota_loop -j 3    # the OTA's loop rows, out of sign-off
    tclsh benches/limits.tcl window     # longest active window and refresh, doc/datasheet/window.tsv
    tclsh benches/limits.tcl arrival    # latest arrival of I_O after EN, doc/datasheet/arrival.tsv
    signoff sim signoff/crossings.toml transfer wake supply -j 3 --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc --out build/crossings    # the crossing table of the report "Sizing of pseudoexp" and the datasheet
    bin/saaexpsizer predict pseudoexp -corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc -o build/predict/crossings.tsv
    SAAEXPSIZER_PREDICTION=$PWD/build/predict/crossings.tsv signoff sim signoff/crossings.toml predict -j 2 --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_highc,ss_cold_lowc --out build/crossings_predict
    bin/saaexpsizer wiring pseudoexp -netlist build/signoff/dblinear/netlists/pseudoexp.spice -check    # wiring and couplings of the design point
    tclsh benches/wake_extracted.tcl build/signoff/dblinear/netlists/pseudoexp.spice    # the sizing's wake-up check on the extraction
    tclsh benches/long_reset.tcl                                 # transfer with RST held 2 us
    tclsh benches/release_delay.tcl                              # SR1 opening to the MPR switch, on the schematic
    tclsh doc/tabulate.tcl build/signoff/dblinear/spec/values.csv    # tables of a run's figures

`lib/loopgain.tcl` holds the double-injection loop-gain probe for the stability rows of the OTA, whose control lines a bench places in its own `.control` block around a cut in the loop, and the reading of its margins. The loop bench `ota_loop.sp` uses it. The manual "Loop-gain probe" under `doc/` gives the method, the formula, the reading of the margins and the hand calculation of the test network.

`benches/limits.tcl` runs the operating-limit benches on the extracted netlist through `signoff sim`, with `signoff/dblinear.toml` and the two benches in `build/limits/limits.toml`. `window.sp` wakes the cell at 1.35 V, holds a window of 10 s at tt and ss_cold and 20 ms at ff_hot at x = -0.5, 0 and +0.5, and ends it with a 1 us RST pulse. It runs at ngspice's default gmin of 1e-12 S and at 1e-18 S, because at tt and ss_cold the default shunt across the junctions, not their leakage, drifts the floating gate. `arrival.sp` is the transfer bench with I_O rising `tio` after EN, and the runner bisects the delay to 25 ns at every corner and supply on the exponential row alone; the squarer is not judged there. The tables they write are committed and read by the datasheet.

## Use

    make          # netlist, symbol, layout script, GDS and LEF, tables, prediction and the Verilog-A model under build/
    make tables   # the gm/ID tables and their stores alone
    make predict  # the prediction, from the tables
    make guard_ring   # the guard-ring check on the built GDS
    make test     # unit tests, ending in one line 'N passed, N failed'
    bin/saaexpsizer coefficients 5 -o build/coefficients/order5.tsv   # combination of the fifth order
    make views    # renew the committed cells/pseudoexp.spice, cells/pseudoexp.sym and lef/pseudoexp.lef
    bin/saaexpsizer views pseudoexp   # the xschem symbol cells/pseudoexp.sym alone
    make models   # the Verilog-A model from the design file and the committed fit, and its OSDI
    make fit      # after a whole sign-off run: renew models/pseudoexp.fit and models/pseudoexp.va
    make size     # size the cell and close it on its extraction (by hand, minutes)
    make datasheet    # renew doc/pseudoexp_datasheet.md after a whole sign-off run (by hand)

`make datasheet` runs `saaexpsizer datasheet pseudoexp`, which writes the datasheet `doc/pseudoexp_datasheet.md` and its figures under `doc/datasheet/` (SVG, drawn by gnuplot) from the `report.json` and `spec/values.csv` of a whole sign-off run (`-run`, `build/signoff/dblinear` by default), the 300-sample Monte Carlo run at tt (`-mc`, `build/mc/tt300`) and the operating-limit tables of `benches/limits.tcl` (`-limits`, `doc/datasheet`). It refuses a run of another `cells/pseudoexp.spice` than the committed one, a Monte Carlo run or limit table of another extraction than the run's, a wake bench whose `tlatest` differs from the least latest arrival of the arrival table, and a row of the specification that the run lacks. `-commit` names the commit of the run where its tree is not a git work tree.

## Tests

`make test` runs every `tests/*.test` file in a tclsh of its own, then the pytest files `tests/test_*.py` in one run, and ends with one line 'N passed, N failed' that counts the cases of both. The pytest files run on the Python of `build/venv-test`, which `.ci/run` makes with sympy and pytest from `tests/requirements.txt`. Without it `make test` stops at once and names the command that makes it (`python3 -m venv build/venv-test && build/venv-test/bin/pip install -r tests/requirements.txt`). A pytest case that does not pass, a closing line of pytest that cannot be read or that disagrees with its cases, and a run that stops early count as failed. Each test's work is a small fixed case bounded by a count of runs, samples or iterations. Each file runs in a session of its own (`tests/runner.tcl`), and whatever it leaves running is killed when it ends. A guard of 1800 s stops a file that hangs, more than six times the slowest file on 2 processors (size_mismatch.test, 279 s), and counts it as failed. The time limits inside the tests are hang guards of the same kind. A measurement of the project is product code, so its tests hold a case just past each limit, unequal values in both orders wherever it picks the largest, and a missing or garbled input, which must fail. `tests/accuracy.test` runs the transfer bench again with the trapezoidal method and a ten times finer step. A test that fails on the present design stays in, listed with its reason among the known misses of `tests/all.tcl`, which count as failed but leave the exit status alone. A known miss that passes again is reported, and its entry then leaves the list with the figure that met it in the closing note of the change. Inputs written here are under `tests/cases/`, and the planted faults of sign-off, each a patch whose first lines say that it is a deliberate test bug, under `tests/faults/`. The two that change the design file, sigma_ratio and coupling_cap_small, are written against it by `sh tests/faults/make_design_faults.sh` after each sizing.

## Guard-ring check

The input pair MA and MB sits in the NMOS array inside a P+ ring on VSS. `make guard_ring` runs `checks/guard_ring.py`, KLayout Python, on `build/gds/pseudoexp.gds` with the Python that `PYTHON_EXE` names (`python3` otherwise), which must have the klayout module. The check extracts the flattened GDS with KLayout's own connectivity, from diffusion and poly up to metal 4 with the labels on metal 1, and takes as the pair every NMOS device whose gate is on the net labelled A or IREF. By connectivity alone these are MA and MB together with the mirrors that share their gates (MAC, MAX, MBH and MBC), 30 units in the present cell, and all of them are held. It passes when one merged shape of P+ tap (tap under psdm, outside the N well) has every unit's gate and diffusion inside its holes, and that shape's net carries the label VSS and reaches metal 1. Taps that meet only at a corner count as apart.

| finding | printed | exit status |
|---|---|---|
| ring closed on VSS around the whole pair | `guard_ring: PASS`, with the ring's box and the unit counts | 0 |
| gap | `gap in the P+ ring at x = ... um, y = ... um`, on the ring's outer edge | 1 |
| ring on another net | the net's name, or `an unlabelled net` with KLayout's name | 1 |
| ring without metal | `is not contacted to metal` | 1 |
| unit outside the ring, over it, or in another ring | the unit's gate net and position | 1 |
| no P+ ring around any unit | `no P+ tap ring surrounds the input pair` | 1 |
| no net labelled A or IREF, or no gate on it | which of the two | 1 |
| no GDS, a GDS that cannot be read, not one top cell | the reason | 2 |

Where the ring around the pair has several holes (the tap columns of the array join it), a gap counts only where it opens a hole that holds a unit of the pair. On the sign-off cell the check takes 0.2 s and 90 MB, and 0.34 s to 0.43 s of wall time with Python's start (five runs on an 8-core machine of this project, commit that adds the check). `tests/guard_ring.test` runs it on small layouts that `tests/cases/guard_ring_cases.py` draws into `build/guard_ring/`, and the sign-off fault `guard_ring` leaves the P+ ring of the NMOS array out of the layout script.

## Sign-off

Sign-off is `signoff run signoff/dblinear.toml`, run from the project root after `make`. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, the one list of open items, each with its reason. `.ci/run` runs `make`, `make guard_ring`, `make test` and the whole sign-off, then prints that list.

The files under `signoff/` that come from the locked specification (`dblinear.limits.toml` and the rows of `pending`) are copies, and `signoff lock` compares them with the originals.

## Tools

| tool | version used | from |
|---|---|---|
| signoff | 1.6c | the machine image (a tool the project needs, not part of it) |
| Magic | 8.3.629 | the machine image |
| Netgen | 1.5.321 | the machine image |
| KLayout | 0.30.8 | the machine image |
| klayout Python module | 0.30.12 | `$PYTHON_EXE` of the machine image, or PyPI into `build/venv` |
| ngspice | 45 | the machine image |
| xschem | 3.4.7 | the machine image |
| tclsh and tcltest | 8.6 | Debian's `tcl` package |
| tcllib (sha256 for the model's stamp, csv for the fit and `doc/tabulate.tcl`) | 2.0 | the machine image, or Debian's `tcllib` |
| OpenVAF (OpenVAF-reloaded; `openvaf --version` prints `OpenVAF-reloaded unknown`, the binary names OpenVAF 23.5.0) | 23.5.0 | the machine image |
| sympy and pytest (the pytest files only) | 1.14.0 and 9.2.0 | PyPI into `build/venv-test` |
| make, patch, coreutils (nproc, timeout), util-linux (setsid), procps (pkill, pgrep) | | Debian's packages |
| gnuplot (figures of the datasheet) | 6.0 patchlevel 2 | Debian's `gnuplot-nox` |
| SKY130 PDK (sky130A) | | `$PDK_ROOT`, with its Magic technology and device generators |

`.ci/run` installs the Debian packages that are missing, installs the klayout module from PyPI when no Python of the machine has it, and stops with a message when a tool of the machine image is missing.
