Design review
=============

The architecture of the pseudo-exponential cell has been through three rounds
of design review. Entries 1 to 11 of the design review examine the plan before
any design work, and entries 12 to 16 the reset as it was revised after them.
Their figures come from hand calculations, one- and two-device ngspice decks
and a table-driven solution of the loop, not from a simulation of the whole
cell. The table records every finding with its failing case and severity, the
fix that the design carries or the reason for none, and the test, testbench
or open item that covers it.

Entries 17 to 20 came from measuring the first layout, on its extracted
netlist and on its schematic, with the project's own benches. Entries 21 to 23
came from a review of the corrections that those measurements brought to the
architecture.

In this release the cell is drawn from the design file
``design/pseudoexp.tcl``, which ``saaexpsizer size pseudoexp`` writes from
the design point ``design/pseudoexp.point``. The tool sizes from the gm/ID
and V_T tables built by ``saaexpsizer tables`` and tested in
``tests/tables.test``. Its method and results are given in the report
"Sizing of pseudoexp", and it is tested in ``tests/size.test`` and
``tests/sigma.test``. The sign-off run checks the cell with DRC, LVS,
extraction and LEF generation, and runs the transfer, wake, supply and
mismatch benches on the extracted netlist at TT (27 C),
SS (-40 C) and FF (125 C), each at VDD = 1.35 V and 1.5 V. Every bench starts
from power-down with the specified wake-up. The measurements are Tcl code in
``lib/measure.tcl``, run after each deck by ``benches/post.tcl`` and tested in
``tests/measure.test``. The crossings run outside CI from
``signoff/crossings.toml``. The report "Characterisation of pseudoexp" gives
the bench figures of the earlier cell, whose sizes were chosen by hand.

Entries 24 and 26 to 30 come from the third round, a review of the
sized cell before its floorplan, which two probes and a random draw of
mutations extended. Entry 27 is listed without the study that balances
SR1's junctions, and entry 25 without the OTA's sizing.

Entries 31 to 33 come from the fourth round, which ran the signed-off cell
away from its own point: other seeds and sample counts, another supply and
other reference currents through the sizing. Its entries 34 and 35 are not
listed yet. Entries 36 to 40 come from the review of the plan that followed,
and entry 41 from a reading of the datasheet against the shipped cell.
Since that round the
gain_mismatch row runs its 30 samples at tt, ss_cold and ff_hot, and it
misses at ff_hot (``dblinear:spec:gain_mismatch``).

Unless a row names another run, the figures of the sized cell come from one
sign-off run on its extracted netlist (``signoff run signoff/dblinear.toml``)
at every corner and both supplies, run on 25 December 2026 on the commit
that wrote the present design file, after the prediction took the body
effect, the series strings and the floating gate's wiring to the nets that
move at the release. That run met every row of the specification, the
prediction among them, DRC and LVS were clean, and all five faults were
caught. Every row that misses stays an
open item of sign-off, named by its key in the last column. A fix marked as
drawn is in the layout, and its cover states whether its rows are met. The
following are not built yet:

* the pin-voltage sweep for the datasheet (release1:design_review)
* the OTA benches (release1:ota_sizing)

Severity follows the review, and the smaller faults of entries 11 and 16 are
listed as minor.

.. list-table::
   :header-rows: 1
   :widths: 14 9 27 27 23

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - 1 Reset switch from A to B carried DC
     - serious
     - The old reset forced (1 - x) I_O/2, 5 uA at x = 0, through SR2
       (3.6 kOhm at TT), so the gate kept about 8 mV and the squarer read
       -15 %. At SS, -40 C and 1.35 V the drop was 120 mV to 300 mV.
     - The reset holds the cell at x = +1. SR1 ties the floating gate to A,
       IIN is steered to IEXP and MPR adds I_O to node A. SR2 is removed and
       SR1 carries no DC. C1 = C2 + C_P sets k1 to 1/2. Drawn in this
       release.
     - Wake bench ``benches/wake.sp`` at every corner and supply (row
       settling, met). It prints ``fg_offset_mv``, the offset of the
       floating gate from the mean of A and IREF 10 us after release, for
       information and without a row. Transfer bench
       ``benches/transfer.sp``, which steps x after one wake-up (rows
       squarer and exponential, met in the sign-off run of the sized cell).
       Fault ``coupling_cap_small`` with C1 30 % small, which must fail
       spec:squarer and does so in that run.
   * - 2 Mismatch budget left out the copies
     - serious
     - With MBC as one 4 um2 unit and 64 um2 PMOS units the sigma of I_EXP
       at x = 0 was 4.4 %, a 3-sigma of about 1.1 dB against 0.6 dB. The
       plan had used the NMOS A_VT (5.46 mV um) for the PMOS
       (10.89 mV um).
     - MBC runs at I_O/2 from 8 units, drawn in this release. The budget is
       rebuilt from the kit's figures with every copy (the architecture,
       section Mismatch budget). ``saaexpsizer size`` checks the sized cell
       against the sum over every device with the weights of finding 18.
       They give a sigma of 1.552 % (0.134 dB) at x = 0. With the predicted
       mean of -0.087 dB the mean plus 3 sigma is 0.488 dB against 0.55 dB,
       which is the 0.6 dB of the row less a margin of 0.05 dB.
     - Mismatch bench ``benches/mismatch.sp``, 30 fixed-seed samples at TT
       in CI, 3 sigma about the mean (row gain_mismatch, met in the sign-off
       run of the sized cell). ``tests/sigma.test``, which holds the sigma
       predicted from the weights within 25 % of a 60-sample Monte Carlo of
       the schematic. A 300-sample run of the same bench outside CI for the characterisation
       report.
   * - 3 I_O bank could not start inside the reset
     - serious
     - From power-down MBC sank only 0.625 uA at x = -0.5 and needed 8.8 us
       to bring the MPB node to 99 % of V_SG. The copy then stepped by a
       factor of 4 at release, and settling failed at TT at every x.
     - B does not move at release. MBC sinks I_O/2 from the start of the
       reset, and a pull-down on the MPB gate node is released early in the
       reset. Drawn in this release.
     - Wake bench ``benches/wake.sp`` from power-down at SS, -40 C, 1.35 V
       and x = -0.5 (row settling, met). The crossings of
       ``signoff/crossings.toml`` outside CI, met in one run of the sized
       cell (report "Sizing of pseudoexp", section Crossings).
   * - 4 Power-down leakage over 200 nA
     - serious
     - At FF, 125 C the lvt PMOS units leak about 2.5 nA per square at
       V_SG = 0. The 25 mirror units of the plan leaked 205 nA to 330 nA on
       their own.
     - A pfet_01v8 header MH feeds both PMOS banks and is off in power-down
       (about 2 pA). The outputs are NMOS sinks, which leak from their loads.
       The power-down pull-ups and pull-downs and the EN and RST inverters
       are 0.5 um long instead of 0.15 um, because at 0.15 um each of
       these gates leaked up to 66 nA at 125 C in power-down. Drawn in this
       release.
     - Supply bench ``benches/supply.sp``, ``idd_off_na`` at FF, 125 C and
       both supplies (row supply_powerdown, met in the sign-off run of the
       sized cell). The worst case there is 59.46 nA at ff_hot and 1.5 V.
   * - 5 PMOS diode nodes too slow for settling
     - serious
     - With 64 um2 units the MP1 node held 3.2 pF, and the Sigma copy reached
       1 % only 0.93 us after release at SS, -40 C. Units small enough for a
       pole rule (about 5 um2) broke the mismatch row.
     - The Sigma copy MAX is an NMOS copy of MA at gate A, drawn in this
       release, and the MP1 bank feeds only MPA. Its recovery is budgeted as
       a large-signal step from I_O to I_O/16. Entry 14 later raised MP1 and
       MPA to about 85 um2 per unit, and finding 18 withdrew that size.
     - Wake bench ``benches/wake.sp`` at x = -0.5 at every corner and supply
       (row settling, met).
   * - 6 Drain voltages of the copies not budgeted
     - serious
     - MBC's drain moves from 0.54 V (SS, 1.35 V) to 1.10 V (FF, 1.5 V) while
       MB sits at V_B. The loop with the kit's curves gave a squarer of
       -10.6 % at SS, 1.35 V and +0.84 dB at FF, 1.5 V and x = -0.5.
     - Copies run at their reference's V_DS where the budget needs it, and
       the rest is predicted from tables with a V_DS axis, output
       conductance included, at both supplies. ``saaexpsizer predict``
       solves the cell with every device at its own V_DS on the tables.
     - Transfer bench ``benches/transfer.sp`` at 3 corners and 2 supplies
       (rows squarer and exponential, met in the sign-off run of the sized
       cell). The worst squarer there is -1.60 % and the worst
       exponential -0.484 dB, both at ff_hot and 1.35 V. Predict bench
       ``benches/predict.sp`` (row prediction, met in the same run within
       2.7 %, with every device at its own V_DS and V_SB).
   * - 7 Old trim broke the squarer at FF
     - moderate
     - The residual of the C1/C2 slope trim was budgeted at the TT overdrive.
       At FF, 125 C (V_OV = 0.53 V) it left +3.2 mV at x = 0, a squarer of
       -5.4 %.
     - The x = +1 reset needs no trim, and none is drawn in this release.
     - Transfer bench ``benches/transfer.sp`` at FF (row squarer, met in
       the sign-off run of the sized cell).
   * - 8 Tables without a W axis
     - moderate
     - The models are binned in W. I_D/W from W = 5 um applied to a 0.707 um
       unit put V_B 58 mV low at SS and the predicted I_OUT 7.3 % high at TT.
     - Tables at each unit's own W and at the kit's bin widths, rebuilt by
       ``make`` when the plan changes. A lookup at any other W is refused,
       never scaled.
     - ``tests/tables.test``: one point off the grid in V_GS, V_DS and L
       against a direct ngspice run of the unit, for each polarity, and the
       refusal of a W that no table holds. Predict bench
       ``benches/predict.sp`` (row prediction, met in the sign-off run of
       the sized cell).
   * - 9 Prediction row not measurable after extraction
     - moderate
     - Sign-off renumbers the extracted devices, and a deck cannot read the
       currents of MPB, MPS or MP1.
     - The row compares the pin currents (VDD, IEXP, IOUT) and the labelled
       nets A, B, the floating gate and the two PMOS gate nets. Branch
       currents are compared on the schematic only.
     - Predict bench ``benches/predict.sp`` on the extracted netlist (row
       prediction, met in the sign-off run of the sized cell, worst -2.66 %
       in I_OUT at x = -0.5 at ff_hot and 1.35 V). Branch test on the
       schematic at tt, 1.5 V and 1.35 V in ``tests/predict.test``, every
       branch within 5 %.
   * - 10 Build steps read outputs of a later step
     - moderate
     - On a clean checkout the extracted wiring of C_P did not exist, and
       ``views`` read ``spec/values.csv``, which only a sign-off run writes.
       The LEF had two writers.
     - The wiring term of C_P is a number in the design file. It is renewed
       from an extraction by ``saaexpsizer wiring pseudoexp``, whose
       ``-check`` holds it within 10 %, outside CI. Magic is the only LEF
       writer, and ``make`` does not write the datasheet. All three are in
       this release.
     - CI on a clean clone, and the ``[[rebuilt]]`` entries for the
       committed netlist and LEF (both in this release). Unit tests of the
       wiring report and its 10 % limit.
   * - 11a CI budget incomplete
     - minor
     - The budget left out the OTA runs, the rebuild of each fault copy and
       the re-extractions, and counted 90 mismatch runs where sign-off runs
       30.
     - The budget counts them (the architecture, section Budgets of CI). Its
       figures stay estimates until measured.
     - The report "First sign-off run of pseudoexp" records the time of
       every check of a whole run that held no testbench, and the report
       "Characterisation of pseudoexp" the time of the first whole run with
       the benches and the two spec faults.
   * - 11b OTA start-up counted from EN without the reset
     - minor
     - A window of 2 us from EN ended before the cell had settled after its
       1 us reset.
     - The row counts 3 us from EN with the reset included.
     - ota_startup bench (not written yet, open item release1:ota_sizing).
   * - 11c Native follower V_T depends on L
     - minor
     - V_T of nfet_03v3_nvt is -0.10 V at L = 0.5 um and +0.13 V at
       L = 0.9 um, so a replica of another L misplaces the output common mode.
     - The replica shares exactly the followers' L and V_DS. The OTA is not
       sized yet (open item release1:ota_sizing).
     - ota_loop bench at every corner (not written yet, open item
       release1:ota_sizing).
   * - 11d SR1 junction leakage
     - minor
     - With W = 5 um the junctions of SR1 leak about 48 pA at FF, 125 C, a
       droop of 1 % to 1.9 % over 100 us.
     - The NMOS of SR1 is of minimum width. Drawn in this release.
     - Wake bench ``benches/wake.sp``, ``droop_pct`` over 100 us from 2 us
       after release (stretch row dblinear:spec:droop).
   * - 11e Gate-offset sensitivity taken at the wrong x
     - minor
     - The sensitivity is largest at x = +0.5 (1.5 % per mV), not at
       x = -0.5 (0.9 % per mV).
     - The budget uses both figures (the architecture, section Systematic
       error budget).
     - No check of its own. The transfer bench ``benches/transfer.sp``
       measures both ends of x (row exponential, met in the sign-off run of
       the sized cell).
   * - 12 Reset to B held node A at an unstable balance
     - serious
     - With the gate tied to B, MF is a fixed 4 I_O sink and node A sees
       about -50 uS through MPA. The cell woke at -6 dB, or at +15 dB with
       73 uA during the reset, depending on which bias came up first.
     - SR1 ties the gate to A, and MF is diode-connected during the reset
       with one stable point at 0.879 V (SS) and 0.860 V (FF). SR1 opens
       before MPR's drain switch and the IIN steering, which take a delayed
       RST. Drawn in this release.
     - Wake bench ``benches/wake.sp`` from power-down at every corner and
       supply with ``fg_offset_mv`` printed (row settling, met). IREF
       rises before EN in three of its wake-ups and 100 ns after EN in the
       fourth.
   * - 13 Exponential row failed at x = -0.5 with a perfect reset
     - serious
     - With ideal mirrors and k1 = 1/2 the loop read +0.77 dB at SS,
       +0.65 dB at TT and +0.47 dB at FF at x = -0.5. Moderate inversion adds
       +0.39 dB to +0.51 dB of the same sign as the series error.
     - The constant copy MBH is set near 0.45 I_O, which gives +0.09, -0.04
       and -0.24 dB at x = -0.5 in the same model. ``saaexpsizer size``
       draws it as 2 units of 0.9 um by 7.3 um and tunes their length on the
       predicted exponential curve over every corner and crossing. The Sigma
       ratio stays 2.
     - Transfer bench ``benches/transfer.sp`` at every corner and supply
       (row exponential, met in the sign-off run of the sized cell). Fault
       ``sigma_ratio`` with MAX cut from 2 to 1.6 times MA, which must fail
       spec:exponential and does so in that run.
   * - 14 Mismatch weights left out what the reset stores
     - serious
     - Paired runs at TT and x = 0 gave weights of -1.1, -1.5 and -1.25 for
       MPS, MPR and MPA against the plan's 2, 1.5 and 0.25. With MP1 and MPA
       units of 30 um2 to 50 um2 the 3-sigma was 0.65 dB to 0.73 dB.
     - ``saaexpsizer size`` computes the weight of every group from paired
       transients and checks the cell against their sum. The weights and the
       85 um2 units of MP1 and MPA found here are replaced by finding 18.
     - Mismatch bench ``benches/mismatch.sp`` (row gain_mismatch, met in
       the sign-off run of the sized cell). The predicted sigma is tested in
       ``tests/sigma.test``. Settling of the drawn units
       by the wake bench ``benches/wake.sp`` (row settling, met).
   * - 15 Output compliance too wide
     - moderate
     - At SS, -40 C, 1.35 V and x = +0.5 MAC with IOUT at VDD carried 4.0 %
       more than MA, a squarer of +6.1 %. At FF, 125 C and a 0.5 V pin MBH
       lost 1.9 % and MAX 1.8 %.
     - The outputs are specified at the voltage of their loads (IOUT at MA's
       drain, IEXP at the OTA's PMOS diode), MAC is in the budget, and the
       datasheet gives the error against pin voltage.
     - Transfer bench ``benches/transfer.sp``, in which a controlled source
       holds IOUT at MA's drain (net D1) and IEXP is loaded by a
       pfet_01v8_lvt diode of 2 x 5 um / 1 um on a separate supply (rows
       squarer and exponential, met in the sign-off run of the sized cell).
       Pin-voltage
       sweep for the datasheet outside CI (not written yet, open item
       release1:design_review).
   * - 16a Header MH leaked at short L
     - minor
     - MH at L = 0.15 um leaks 1.28 uA at FF, 125 C, against 14 pA at
       L = 0.35 um.
     - MH has L of at least 0.35 um. Drawn in this release.
     - Supply bench ``benches/supply.sp`` at FF (row supply_powerdown, met
       in the sign-off run of the sized cell).
   * - 16b MPR's drain switch carries DC
     - minor
     - While closed the switch carries I_O, against the plan's rule that no
       switch carries DC.
     - None needed, because MPR is a current source. The architecture now
       requires only that SR1 carries no DC. Since finding 19 MPR also runs
       after release, so its steering switches carry I_O in both phases.
     - Nothing to measure.
   * - 16c Supply during the reset
     - minor
     - During the reset the IEXP load carries 25 uA less I_IN (20 uA to
       30 uA), and the early pull-down of the MPB node briefly drives the
       bank at full V_SG.
     - None to the circuit. The supply is measured through that moment.
     - Supply bench ``benches/supply.sp``, ``idd_on_ua`` as the largest
       100 ns average during the reset, through the pull-down of the bank
       gate (row supply_enabled, met).
   * - 16d MBC beside MB
     - minor
     - MBC at 8 units beside MB at 4 gives I_O/2 only as series strings.
     - MBC is drawn as 4 strings of 2 in this release.
     - LVS in the sign-off run and the netlist unit test (both in this
       release).
   * - 16e SR1 charges more than C_P
     - minor
     - Where A lags the gate during the reset, SR1 charges C1 + C_P, about
       4 pF, not C_P alone.
     - None to the circuit. The gate must settle within its 0.4 mV allowance
       before RST falls, and the PMOS of SR1 carries most of the reset.
     - Wake bench ``benches/wake.sp`` at SS (row settling, met).
   * - 17 Trapezoidal ringing read as error and as mismatch
     - serious
     - With ngspice's default integration I_EXP at TT and x = 0 jumped
       between 10.28 uA and 9.67 uA on neighbouring 5 ns steps, although
       every node voltage, the floating gate included, matched a tight run
       to a few microvolts. A current read at one instant was 3 % off, and
       the 30-sample Monte Carlo gave a sigma of 1.6 % against 0.88 % at
       the accurate tolerances. Charge lost from the floating gate, the
       first suspected cause, was not the reason.
     - Every bench sets ``method=gear reltol=1e-5 abstol=1e-14
       chgtol=1e-18`` through ``[spice] options`` and reads each current as
       its average over the last 100 ns before the measuring time.
     - Unit test ``accuracy-transfer-trap`` in ``tests/accuracy.test``, which
       reruns the transfer bench at TT with the trapezoidal method at reltol
       1e-6 and a ten times smaller maximum step, and fails when any printed
       figure moves by more than 0.1 % (0.01 dB). The test changes the
       method, because tighter tolerances under gear alone would not show
       the ringing.
   * - 18 Mismatch weights of entry 14 wrong, area tripled
     - serious
     - Paired runs at the accurate tolerances give the largest gate-offset
       weights to MPS (-0.64 % of I_EXP per mV), MF, MAX and MB (about
       0.45 % each in magnitude), and under 0.03 % to MA, MP1 and MPA, whose
       errors the reset cancels. Sized after entry 14, with 85 um2 units in
       MP1 and MPA and 100 um2 units elsewhere, the first layout took
       12170 um2 against 4000 um2 for a 3-sigma of 0.22 dB against 0.6 dB.
     - The budget is rebuilt from the new weights (the architecture, section
       Mismatch budget). ``saaexpsizer size`` recomputes them with paired
       transients on the schematic of the sized cell at tt, 1.5 V and
       x = 0, as the change of I_EXP for +1 mV on the gate of every unit of
       a group. For the present cell: MB -0.600 %, MF -0.635 %,
       MAX +0.634 %, MBH +0.283 %, MBC +0.324 %, MPB +0.336 %,
       MPS -0.646 %, MPR +0.311 %, MA +0.014 %, MAC +0.000 %,
       MP1 -0.014 % and MPA +0.015 %.
     - Mismatch bench ``benches/mismatch.sp`` (row gain_mismatch, met in
       the sign-off run of the present cell at -0.585 dB on the low side)
       and ``tests/sigma.test``. The area row is met at 3870.2 um2 in the
       same run (entry 24).
   * - 19 MPR's drain switch leaked into node A at 125 C
     - serious
     - After release MPR pulled the source of its drain switch up to VH, so
       the switch sat at V_SG = -0.02 V and passed 0.61 uA into A at FF,
       125 C (1.2 uA at FS, 125 C), as if x were 0.061 higher. On the
       schematic the squarer read +8.5 % at FF, 125 C and +14.5 % at FS,
       125 C, and the exponential +0.88 dB at x = 0 at FF, 125 C with high
       capacitors. The inversion level of MA and MF, first suspected, was not
       the cause, because raising it two and four times made the error
       larger.
     - MPR runs in both phases. After release its drain RD is pulled to VSS
       by SWG (nfet_01v8, W = 0.42 um, L = 0.15 um), driven by the delayed
       release RSTDB, so SWR is off with its source at V_A and a V_SG near
       -0.75 V. The active supply rises from 36 uA to 46 uA, and the reset
       at 55 uA stays the binding case. Drawn in this release.
       ``saaexpsizer predict`` carries the leakage of every off switch from
       the tables, which hold V_GS down to -1.8 V for the low-threshold
       devices and -1.2 V for the others, at the switch's own V_SB.
     - Transfer bench ``benches/transfer.sp`` at FF, 125 C (rows squarer and
       exponential, met in the sign-off run of the sized cell). The crossings
       FS at 125 C and FF at 125 C with high capacitors of
       ``signoff/crossings.toml`` outside CI, met in one run of the sized
       cell (report "Sizing of pseudoexp", section Crossings). Supply bench
       ``benches/supply.sp`` for the active supply (row supply_enabled, met).
   * - 20 Wake-up from power-down did not finish the reset in 1 us
     - serious
     - With EN rising at 100 ns and RST falling 1 us later, I_EXP at
       x = +0.5 settled 6 % high at TT and 24 % high at FF, 125 C (20.4 uA
       against 16.5 uA after a 2 us reset). At FF the pull-down of the bank
       gate ended after about 100 ns, PB then slewed on the bank gates, and
       node A was still 40 mV below V_B when RST fell. A bench that starts
       from an operating point with EN high does not show this.
     - Every bench starts from power-down with the specified wake-up. The
       sizing tool chose smaller units (PMOS bank units of 5 um by 4 um and
       NMOS units of 0.9 um by 3.6 um in the present cell), which cut the
       capacitance of PB and B that sets the speed of the reset loop. The pull-down of the bank gate ends on the
       level of PB: six bank units (REP) with their gates on PB pull the
       node LV up once they carry more than a switched load, and the NOR
       that drives KICK then ends the pull-down. The delay from EN that
       ended it before is gone, because it held the pull-down 110 ns on an
       extracted netlist against 50 ns on the schematic and overshot PB.
       The sizing tool compares the stored gate voltage 1 us after EN with
       its value after a 4 us reset at every corner and crossing: worst
       -0.001 mV on the schematic and -0.002 mV on the extracted netlist
       (ff_hot_highc, 1.35 V), against the 0.1 mV asked. It also runs the
       supply bench on the schematic, because the pull-down draws its
       largest current in the wake-up: 57.22 uA on the schematic and
       58.39 uA extracted (ss_cold, 1.5 V) against the 60 uA of the supply
       row (report "Sizing of pseudoexp", sections Wake-up, Wake-up
       attempts and Supply attempts).
     - Transfer, wake and supply benches from power-down at every corner and
       supply, which measure the result (rows squarer, exponential,
       settling and supply_enabled, met in the sign-off run of the sized
       cell).
   * - 21 IOUT pin voltage of the measurement hid squarer error
     - serious
     - The first benches held IOUT at 0.55 V, while MA's drain sits between
       0.46 V (SS, -40 C, 1.35 V) and 1.03 V (FS, 125 C). Read at MA's drain
       the squarer was 3.2 % instead of 2.1 % at TT and 10.3 % instead of
       8.5 % at FF, 125 C. With the repair of finding 19, FS at 125 C with
       high capacitors read 3.1 % at 0.55 V and 5.05 % at MA's drain.
     - IOUT is held at the voltage of D1 at every corner, supply and x, and
       the V_DS of MAC is part of the squarer budget (the architecture,
       section Systematic error budget).
     - Transfer bench ``benches/transfer.sp`` with IOUT following D1 (row
       squarer, met in the sign-off run of the sized cell).
   * - 22 C1 near 2 pF broke the k1 allowance
     - serious with the first layout's MF
     - With C_P = 0.8 pF and C1 = 2 pF, C_P/C_T is 0.20, and the MIM corners
       move k1 by 0.0115. That is 3.6 mV at x = -0.5 and 1.2 mV at x = +0.5
       against allowances of 2.2 mV and 0.7 mV. At FF, 125 C the squarer
       went from +1.8 % with low capacitors to +6.2 % with high ones.
     - The rule for C1 includes the k1 term and holds C_P/C_T at 0.12 or
       less. ``saaexpsizer size`` counts the floating gate's wiring to A
       in C1 and its wiring to IREF in C2, from an extraction of the
       layout, and draws C1 as four units of 12.4 um and C2 as three units
       of 12.58 um for k1 = 0.5001 at tt. With C1 = 1.260 pF, C2 = 0.972 pF,
       84.1 fF and 52.6 fF of wiring to A and IREF and C_P = 0.323 pF,
       C_P/C_T is 0.120, and k1 moves to 0.5050 with every MIM capacitor
       11.5 % high and to 0.4925 with every one 11.5 % low. SR1 injects
       +0.62 fC by simulation, +0.246 mV on the schematic's C_T, within the
       0.4 mV allowance.
     - The crossings of ``signoff/crossings.toml`` outside CI: one run of
       the transfer, wake, supply and predict benches on the extracted
       netlist of the shipped cell met every row at every crossing and
       supply. The exponential came nearest its row at fs_cold and 1.5 V
       (+0.714 dB) and the squarer at ss_cold_lowc and 1.35 V (-3.84 %).
       These figures, the k1 figures at both MIM corners and the injection
       are in the report "Sizing of pseudoexp".
   * - 23 Optimal-area figure ignored the fixed unit counts
     - minor
     - Areas in proportion to each group's weight cannot be drawn, because
       MF, MB, MAX and MBC share one NMOS unit in the ratio 16:4:8:8 and the
       PMOS bank one unit in the ratio 2:8:4. With the counts held, a sigma
       of 1.8 % needs about 236 um2 of gate, not 180 um2.
     - ``saaexpsizer size`` finds the smallest two unit areas with the
       counts held. For the present cell the pair of least gate area that
       meets the budget is NMOS units of 2.99 um2 with PMOS bank units of
       9.12 um2; the drawn 3.24 um2 and 20 um2 meet it as well (0.474 dB
       against 0.55 dB on the schematic). The bank
       unit is set by the wake-up current, not by mismatch.
     - ``tests/size.test``, which checks the smallest unit areas against a
       hand calculation, and the report "Sizing of pseudoexp".
   * - 24 The floor, not the devices, made the area three times the limit
     - serious
     - The first sized cell measured 12282 um2 against 4000 um2. Its MIM
       array already sat over the bus band; the PMOS well alone was 73 um
       by 62 um, 55 metal-1 buses ran the whole width in a band about 31 um
       high (13 of them only for the inner nodes of series strings), and
       tracks and clearances took about 80 % of the floor.
     - The floor is compacted: series strings abut, so their inner nodes
       need no track; each block holds its common-centroid arrays in
       columns with a row of small switches and logic next to the bus
       band; a bus runs only over the span of the tracks it joins, steady
       and switching nets keep their rows apart from the floating gate's,
       and crossings between columns go on metal 2. The PMOS bank, MP1 and
       MPA share one N well in one ring. The sizing offers NMOS units down
       to 0.9 um by 3.6 um and MP1 and MPA down to 3 um by 8 um, ranks the
       candidates by the bounding box of the generator's plan
       (``layout::plan``) and checks them in that order. Units of several
       fingers with shared diffusion were not drawn: every unit is still
       its own device. The chosen cell's box is 56.6 um by 68.4 um.
     - The area row of the whole sign-off run (3870.2 um2, met); the box
       of every candidate in the report "Sizing of pseudoexp", sections
       Candidates and Floorplan; ``tests/layout.test``, which holds the
       plan's box to the LEF's outline.
   * - 25 OTA gm tracking spent most of its 1 dB at an inversion
       coefficient of 0.3
     - serious
     - By the EKV interpolation an inversion coefficient of 0.3 at
       x = +0.5 costs -0.61 dB there and +0.43 dB at x = -0.5, more at
       -40 C, and the cell's own error at x = +0.5 has the same sign.
     - Not closed. The pair of the hand-written design file is 80 units of
       pfet_01v8_lvt, 7 um by 0.35 um, on each side, with a tail of half
       I_EXP. The tables put it at an inversion coefficient of 0.113 at
       x = +0.5 at ss_cold, and the pair alone at -0.42 dB at x = +0.5
       and +0.34 dB at x = -0.5 there, because gm/ID of the kit's model
       keeps falling with the current below that level. The tool's sizing
       of the OTA, with one tracking budget per corner for the pair and
       the cell, is not built (open item release1:ota_sizing).
     - The ota_tracking bench at every corner and supply, -0.91 dB to
       +0.88 dB on the schematic (report "The OTA", section Figures). ``tests/ota_measure.test`` holds the gm reading
       against a linear network and against a small-signal run of a pair.
   * - 27 Floating gate drifted over a long active window through SR1's
       junctions
     - serious
     - In a probe of the review on the extracted cell at FF, 125 C and
       1.35 V, I_EXP moved +0.40 %, +0.88 % and +1.06 % after 1 ms at
       x = -0.5, 0 and +0.5, and left the 0.75 dB band after 15.7, 13.6 and
       10.5 ms. At TT it drifted -9.3 % after 200 ms. The schematic moved
       only +0.004 % after 1 ms, because its devices carried no source and
       drain areas. Without the junctions of SR1N the drift was -2.0 % per
       ms, and without those of SR1P +2.9 % per ms. The droop row looks only
       at 100 us, and the specification sets no longest window.
     - The netlist gives every transistor unit its drain and source areas
       and perimeters as the layout draws them. The kit's cell has 0.29 um
       of diffusion beside the gate, so each end of a unit is W x 0.29 um2
       with a perimeter of 2 (W + 0.29) um. Two abutted units of a chain
       take half each of the node they share, as Magic extracts it, and the
       chains are those of the layout, which cuts a string into pieces no
       wider than 20 um (the LD string of ten is drawn as five chains of
       two). This netlist part of the fix is in this release. The
       long-window bench (``benches/window.sp`` through
       ``benches/limits.tcl``) measures the longest window on the extracted
       netlist at 1.35 V, and the datasheet states it with its 1 us refresh:
       I_EXP leaves 1 % after 4.58 s at tt, about 10.6 s at ss_cold and
       0.543 ms at ff_hot, with ngspice's gmin at 1e-18 S, because at tt and
       ss_cold the default gmin of 1e-12 S across the junctions, not their
       leakage, set the drift (23.1 ms and 9.98 ms with the default). The
       design study that balances SR1's junctions is not done.
     - ``tests/netlist.test``, which holds a lone NMOS unit, a PMOS unit, an
       MBC string and the inner nodes of the LD chain to a hand count, and
       an MBC string at the longest L that fits a chain and one grid step
       longer. In the extraction of the present cell's sign-off run every
       transistor agrees with the netlist in its areas and perimeters
       (132 devices and 500 values compared by a script that is not committed), except the source of CDR, to which Magic
       gives the whole n-diffusion of VSS (17.429 um2). Both terminals of
       CDR are on VSS, so that junction is never biased. On the predict
       bench of the previous cell at tt and ff_hot, 1.35 V, the junctions
       moved the schematic's figures by 0.16 points at most and closed 4 %
       to 9 % of their gap to the extraction. The rest of that gap came from
       the wiring of the floating gate, which the prediction now carries
       (report "Prediction of pseudoexp", section Where the two part). The
       window figures are in the "pseudoexp datasheet", section Operating
       limits, with the command and the run that made them.
   * - 26 The Verilog-A model was fitted to figures that only sign-off makes
     - serious
     - On a clean clone ``make`` must build every view, but a fit to the
       transfer bench on the extracted netlist exists only after a sign-off
       run, so the build could only reuse a fit of an earlier cell, which
       the model bench would then hold against another cell.
     - The fit ``models/pseudoexp.fit`` is written by
       ``sim/fit/fit_model.tcl`` (``make fit``) after a whole sign-off run,
       and stamped with the sha256 of ``design/pseudoexp.tcl``. ``make``
       types the model out from the design file and the committed fit and
       compiles it with OpenVAF, and a stale stamp stops it (``make
       STALE_FIT=1`` writes a marked model that cannot pass sign-off, for
       the run from which a new sizing's fit is made). Sign-off loads the
       OSDI and compares the model with the rebuilt one.
     - ``tests/vamodel.test``: the stamp against the design file, a stale
       stamp refused, the model at x = 0, tt against the fit's a0 and a
       model with a0 doubled failing it, garbled and missing fits. The
       model bench ``benches/model.sp`` against the extracted cell in one
       deck, held within 2 % of I_EXP by a goal.
   * - 28 I_O arriving late in the reset corrupted the whole window
     - serious for users
     - On the extracted cell at TT, I_O rising 0.4 us after EN left
       -0.17 dB, at 0.6 us +0.61 dB, at 0.7 us +3.0 dB and at 0.8 us
       +11.7 dB, because the bank-gate pull-down had ended. The wake bench
       delayed I_O by 100 ns only.
     - The datasheet states I_O present when EN rises (entry 41) and gives
       the latest arrival judged on the exponential alone, bisected to 25 ns
       on the extracted netlist at every corner and supply
       (``benches/arrival.sp`` through ``benches/limits.tcl``): 650 ns at
       tt, 675 ns and 700 ns at ss_cold, 600 ns at ff_hot, the least. The
       wake bench holds a wake-up with I_O at 600 ns (``tlatest``). A
       pull-down that stays armed while PB is far from its level is the
       design option, not drawn.
     - The wake bench's late case in every sign-off run, judged by the
       settling and droop rows. Its accuracy is not a row: at ff_hot the
       late case settles 7.1 % to 7.4 % (about +0.6 dB) from the value with
       I_O on time and still passes. ``tests/datasheet.test`` refuses a wake
       bench whose ``tlatest`` differs from the least latest arrival.
   * - 29 The generated Magic script wrote its GDS and LEF by absolute path
     - serious for every fault run
     - A copy of a built tree, rebuilt with ``make``, kept the old script,
       whose sources were not newer, and Magic wrote the mutant's layout
       into the original tree. Every fault of sign-off builds in a copy.
     - The script names its GDS and LEF relative to the project root, where
       Magic runs, so a script copied with the tree writes into its own
       copy.
     - ``tests/layout_copy.test``: a copy built with its stale script
       writes its own GDS and leaves the original's byte-equal, and the
       script names no absolute path.
   * - 30 The prediction refused points that it could solve
     - minor
     - ``saaexpsizer predict pseudoexp -corner sf_cold`` was refused,
       although the library solved the crossings for the sizing, and at a
       1.8 V supply an off switch's V_GS of -1.206 V fell outside the
       pfet_01v8_lvt table, whose sweep started at -1.2 V.
     - The command answers every corner that the prediction knows: tt,
       ss_cold and ff_hot, the process crossings sf_cold, sf_hot, fs_cold
       and fs_hot, and the MIM crossings ff_hot_highc and ss_cold_lowc. The
       sweeps of nfet_01v8_lvt and pfet_01v8_lvt start at -1.8 V, and a
       supply up to the devices' 1.8 V rating is solved. A supply without
       headroom is still refused with the path that lacks it.
     - ``tests/predict.test``: sf_cold and ff_hot at 1.35 V and 1.8 V from
       the command, a supply of 1.81 V refused, an unknown corner refused
       with the list of known ones, and ss_cold at 1.1 V refused with the
       path VDD, MH, MPB, MBC.
   * - 31 The sizing and the prediction had one supply and corner written
       into them
     - serious
     - A design point with the supply moved to 1.6 V to 1.8 V stopped after
       15 min 38 s with "the simulated transfer has no point at tt, 1.5 V
       and x = 0", because tt at 1.5 V stood in the capacitor sizing, the
       mismatch-weight deck, the checks and the centring of MBH, and the
       prediction answered 1.35 V and 1.5 V only. The sizing printed nothing
       for minutes, its message for a missing table came once for every
       candidate, and the steps after a sizing were written in no one place.
     - Every supply, corner and I_O comes from the design point: the cases
       are the table corners at the point's supplies, and the nominal case
       is tt at its highest supply. The design file records both supplies
       (``param vdd_min`` and ``vdd_max``), and the prediction answers them
       without ``-vdd``. The prediction file records I_O and the supply on
       every line, and the predict bench refuses a run that has no line.
       The sizing checks every table before any work, prints a line for
       each candidate, check and case, and a refusal names the line of the
       design point to change with the direction and the figure. The steps
       from a design point to a signed-off cell are listed in the README,
       section Sizing. The flow closed on the extraction is not built yet
       (entry 38).
     - ``tests/size.test``: the decks of the checks for a made-up point at
       1.6 V to 1.8 V hold no other supply (size-decks-supply), a missing,
       garbled, reversed and out-of-range supply line, the squarer's spread
       just past the window of k1 and the direction of k1 just past its
       limit on either side, a missing table said once.
       ``tests/size_margin.test``: the progress line and the named line of
       a refusal from the command. ``tests/measure.test``: a prediction
       file at 5 uA and at 20 uA against a bench at 10 uA, and a file
       without its I_O column. ``tests/predict.test``: the design file's own
       supplies without ``-vdd``. The sizing at 1.6 V to 1.8 V is in the
       report "Sizing of pseudoexp", section Supply of 1.6 V to 1.8 V.
   * - 38 The loop closed on the extraction could stop at once or alternate
     - serious
     - The last new floor moved the wiring to other nets by +21 % and to A
       by +9 %, so a rule that stops when one term moves 10 % stops at the
       first pass, and couplings of 0.14 fF to 0.21 fF move by more than
       10 % from routing alone. MBH's length changes the floor (with MBH at
       3.9 um the committed cell plans a box of 56.6 um by 68.4 um, at
       4.1 um one of 65.0 um by 60.0 um), so two lengths could alternate
       and leave MBH centred on a floor no longer drawn. At 1.6 V to 1.8 V
       a second sizing with the renewed wiring chose the other floor, whose
       prediction then missed by 7.13 %.
     - ``saaexpsizer flow pseudoexp`` (``make size``) holds the candidate
       of the sizing and draws MBH in a slot as long as the longest length
       of a grid of five around its predicted length (``param
       mbh_slot_l``). Each pass draws, extracts, renews the wiring and
       centres MBH on the extracted transfer over the exponential and the
       mismatch band at its three corners. It has converged when the
       renewed wiring moves every predicted row by less than a tenth of its
       margin and MBH's length repeats, and stops after three passes or on
       alternating lengths. A length that comes back after a pass whose
       renewed wiring had not settled takes another pass, because the first
       pass starts from the design point's guess of the wiring; at 1.6 V to
       1.8 V the flow stopped on 4.0, 4.05, 4.0 um before this and converged
       in three passes after it. The design file, the views and the fault
       patches are written only after the last pass, from the cell checked
       on its own extraction.
     - ``tests/flow.test``: a loop that needs a fourth pass stops after the
       third with each pass's figures, alternating lengths stop the loop, a
       length that comes back after an unsettled pass (and just settled,
       just unsettled) takes another pass or stops, a
       wiring that moves the squarer or the exponential just inside and
       just past a tenth of its margin, the largest move in both orders, a
       missing extraction, the centring's sense and its band in both
       orders, and MBH at 3.9 um and 4.1 um in a 4.1 um slot leaving every
       other device in place. The passes of the 10 uA cell and of the
       1.6 V to 1.8 V point are in the report "Sizing of pseudoexp",
       section Flow closed on the extraction.
   * - 32 The mismatch row held only for the seeds that sign-off draws
     - serious
     - Mean less 3 sigma at tt was -0.585 dB with sign-off's 30 samples,
       -0.601 dB with 300, and -0.660 dB and -0.601 dB for two of five other
       draws of 30. At ss_cold (100 samples) the band was -0.736 to
       +0.398 dB and at ff_hot -0.820 to -0.035 dB, and the specification's
       table holds over all three corners. The mean at x = 0 was -0.045 dB
       on the schematic, where the sizing centred, and -0.17 dB on the
       extraction, -0.43 dB at ff_hot.
     - The locked row runs its 30 samples at tt, ss_cold and ff_hot. The
       gain error at x = 0 is taken apart by cause at each corner
       (``lib/budget.tcl``): on the extraction of commit 5778e9d the
       floating gate's wiring gave -0.13 dB at every corner, the MIM corner
       +0.155 dB at ss_cold and -0.190 dB at ff_hot, and the charge of SR1
       -0.04 dB. The flow centres MBH on the extraction over the three
       bands. The sizing takes the weights at each corner of the row and
       holds each band with the mean corrected by the last extraction's
       offset. 0.1 dB is kept for sampling in the runs outside CI.
     - The gain_mismatch row at three corners in every sign-off run.
       ``tests/budget.test``: the charge term against a hand value from the
       overdrive of MB, the MIM term's sign at each corner, the sum of the
       terms, the largest cause in both orders, a missing term and a
       garbled mean. The 300-sample run at tt, the 100-sample runs at ss_cold and ff_hot and
       the five seed draws at tt are in the report "Characterisation of
       pseudoexp", section Monte Carlo of the sized cell
       (release1:mismatch_margin while any misses).
   * - 36 No length of MBH centres the mismatch row at all three corners
     - serious
     - With the bands of entry 32, MBH, which carries about 0.45 of I_EXP
       at x = 0 at every corner, shifts all three alike: ss_cold's upper
       edge allowed at most +0.202 dB and ff_hot's lower edge needed
       +0.220 dB, 0.018 dB short with no allowance for sampling and
       0.218 dB short with 0.1 dB kept. Buying the band with area alone
       needs at least 310 um2 more, against 130 um2 left under the area
       row.
     - The budget of entry 32 carries the MIM corner's term, and the flow
       centres on the extraction rather than the schematic, which moved the
       means by the wiring's -0.13 dB. A k1 that holds over the MIM corner
       was studied before drawing (``sim/k1_study/``): no capacitor of the
       kit tracks C_P at the bias of the floating gate, the pfet_01v8_lvt
       that narrows the spread does so by a shift of its own and widens k1
       over the crossings four times, and a capacitor outside every corner
       would narrow the range of the three predicted means only from 0.210
       to 0.164 dB, because the rest of the spread has the other sign. It
       is not drawn.
     - The budget table and the passes of the flow in the report "Sizing
       of pseudoexp"; the study's note ``sim/k1_study/README.md``; the
       three-corner row.
   * - 37 The sizing held sigma and the mean at tt only
     - serious
     - The cell passed the sizing's mismatch check at 0.474 dB against
       0.55 dB from the weights at tt, and read -0.736 dB at ss_cold and
       -0.820 dB at ff_hot on the extraction. The 3 sigma of ss_cold is
       1.38 times that of tt, where scaling the tt weights by gm/I_D
       predicts 1.15 to 1.24.
     - The sizing takes the paired weights at tt and ff_hot at the highest
       supply and at ss_cold at the lowest, and holds the band of each
       corner with its mean from the schematic corrected by the design
       point's ``mean_offset``, which the flow writes from the extraction.
       A miss sends the sizing to the next unit, and the report gives the
       least unit areas for the widest band. The design point holds the row
       open (``open gain_mismatch``) while no unit within the area meets
       it, so the sizing writes its best band and reports the miss.
     - ``tests/size.test``: the band of one corner against a hand value
       and a weight twice as large, the widest band in both orders, a
       missing or garbled band, the ``mean_offset`` and ``open`` lines of
       the design point, and the tier of a candidate with the row held open
       and not. The weights of each corner are in the report "Sizing of
       pseudoexp", section Mismatch.
   * - 33 A unit list written for 10 uA did not size other reference currents
     - serious
     - At I_O = 5 uA every candidate missed the margins: the squarer read
       +5.47 % at ff_hot_highc with k1 = 0.5 and -4.71 % at ss_cold_lowc
       with 0.495, a spread wider than k1 can trim, because the units of
       0.9 um by 3.6 um reach a gm/ID of 24.2 1/V at x = -0.5 and sf_cold.
       Longer units met the margins on the prediction and read -7.90 % at
       fs_hot on the schematic. At 20 uA the reset had no headroom on the
       prediction (MBC 0.193 V against a V_DSAT of 0.218 V at ss_cold, MA at
       ff_hot), where the same units fall to 3.2 1/V at fs_hot.
     - The design point gives each role a target, not a list
       (``inversion ROLE gm_id LOW HIGH area MIN offer COUNT``). At every
       corner of the tables the unit's gm/ID stays at or under the high end
       at its least current and at or over the low end at its greatest,
       with its currents taken from I_O and the unit counts; the tool takes
       the least L of each width that holds the window and the area and
       offers those of least area (``lib/units.tcl``). The table plan
       sweeps the bulk axis over a grid of widths and lengths, with widths
       of 1.5 um and 2 um added to nfet_01v8_lvt, so every unit the sizing
       may choose can be looked up at its own V_SB. MBH takes the NMOS
       unit's width, because a 0.9 um MBH beside units of 1.5 um came out
       1.95 um long at 20 uA and spread the exponential over 1.85 dB. At
       10 uA the targets offer the units of the present cell, and the flow
       wrote the same design file.
     - ``tests/units.test``: the unit currents against the cell's
       equations, one gm/ID against the text table read by hand (and twice
       the current, which moves it far more), the high and low ends just
       inside and just past the figures of one unit, the area floor, the
       worst corner and the offer in both orders, two roles in both orders,
       a window that no unit reaches refused with its line, and garbled
       lines. The cells at 5 uA and 20 uA in the report "Sizing of
       pseudoexp", section Other reference currents
       (release1:sizing_points while any misses).
   * - 39 Units from the inversion level would drop the wake-up floor of the PMOS units
     - serious
     - The bank, MP1 and MPA units are set by the current into VDD at the
       wake-up, 58.39 uA of 60 uA on the extraction. With bank units of
       5 um by 3 um, MP1 and MPA of 3 um by 4 um or 3 um by 6 um drew
       61.9 uA to 71.8 uA at ss_cold and 1.5 V, and a rule from the
       inversion level and the mismatch weights alone offers smaller units
       than these.
     - The inversion target of each PMOS role carries an area floor, 20 um2
       for the bank unit and 24 um2 for MP1 and MPA, the gate on PB and D1
       that the wake-up current needs, and the sizing's supply check on the
       schematic still judges every candidate.
     - ``tests/units.test``: the area floor setting the least L where the
       window allows a shorter one. The supply check of the sizing and the
       supply_enabled row.
   * - 40 At another I_O the supply row, not V_DSAT, failed first
     - serious
     - The enabled cell draws about 5.84 I_O with the wake-up peak, 117 uA
       at 20 uA, against the 60 uA of the specification and of the sizing's
       own limit. At 5 uA the longer units' -7.90 % at fs_hot on the
       schematic was a gap of the prediction at a hot crossing, which an
       inversion target does not close.
     - A point at another I_O states its enabled supply row
       (``supply_limit``), at most 60 uA times I_O / 10 uA, and the reset
       current of the branches, 5.5 I_O, with the supply margin must fit
       under it before the sizing starts. The points at 5 uA and 20 uA and
       their configurations hold the row at 30 uA and 120 uA, every other
       limit unchanged. The -7.90 % at fs_hot was traced with the branch
       comparison to the reset, which had not settled when RST fell: with
       the reset held 4 us every branch agreed with the prediction within
       1.4 %. The charge left on the floating gate was +4.13 mV over C_T,
       1.72 mV of it from IREF, which the wake-up check did not read, so
       the check now takes (1 - k1) dV_FG - k2 dV_IREF.
     - ``tests/units.test``: the scaled row and a row just above it, the
       reset current just inside and just past the room the row leaves,
       and another I_O without the line. ``tests/size.test``: the charge
       of an unsettled reset against a hand value (the gate alone and IREF
       of the other sign fail it), a missing IREF, and the row that a
       refusal names with the mismatch row open and not.
       ``signoff/pseudoexp_5u.toml`` and ``signoff/pseudoexp_20u.toml``.
       The flows at 5 uA (the reset leaves -12.8 mV at fs_hot) and 20 uA
       (128.6 uA against 120 uA, a box of 4225 um2) refused; the report
       "Sizing of pseudoexp", section Other reference currents, gives the
       analysis (release1:sizing_points).
   * - 41 Datasheet untrue of the shipped cell
     - serious for users
     - I_O at 600 ns failed the squarer at ff_hot; crossings predated MBH
       of 3.85 um; power-down output leakage unstated.
     - I_O present when EN rises; crossings rerun; leakage stated.
     - ``tests/datasheet.test``
