Design review
=============

The architecture of the pseudo-exponential cell was reviewed once, on the
plan and before any design work. Entries 12 to 16 of the design review
examine the reset as it was revised after entries 1 to 11. The figures of the
review come from hand calculations, one- and two-device ngspice decks and a
table-driven solution of the loop, not from a simulation of the whole cell.
The table records every finding with its failing case and severity, the fix
that the design carries or the reason for none, and the test, testbench or
open item that covers it.

In this release the cell is drawn from one design file whose sizes are chosen
by hand from the architecture, and the sign-off run checks it with DRC, LVS,
extraction and LEF generation. None of the measuring testbenches is written
yet. Each is held by an open item of sign-off, named by its key in the last
column. Note that a fix marked as drawn has not been measured. Severity
follows the review, and the smaller faults of entries 11 and 16 are listed
as minor.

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
     - Wake bench with the gate offset printed at every corner and supply
       (not written yet, open item dblinear:spec:settling). Transfer bench
       (not written yet, open items dblinear:spec:squarer and
       dblinear:spec:exponential). C1 fault (not planted yet, open item
       release1:fault:coupling_cap_small).
   * - 2 Mismatch budget left out the copies
     - serious
     - With MBC as one 4 um2 unit and 64 um2 PMOS units the sigma of I_EXP
       at x = 0 was 4.4 %, a 3-sigma of about 1.1 dB against 0.6 dB. The
       plan had used the NMOS A_VT (5.46 mV um) for the PMOS
       (10.89 mV um).
     - MBC runs at I_O/2 from 8 units, drawn in this release. The budget is
       rebuilt from the kit's figures with every copy (the architecture,
       section Mismatch budget). Sizing against the device-by-device sum is
       not built yet (open item release1:sizing).
     - Mismatch bench, 30 samples at TT in CI (not written yet, open item
       dblinear:spec:gain_mismatch). Unit test of the predicted sigma against
       a short Monte Carlo (open item release1:sizing). The 300-sample run
       outside CI (open item release1:views).
   * - 3 I_O bank could not start inside the reset
     - serious
     - From power-down MBC sank only 0.625 uA at x = -0.5 and needed 8.8 us
       to bring the MPB node to 99 % of V_SG. The copy then stepped by a
       factor of 4 at release, and settling failed at TT at every x.
     - B does not move at release. MBC sinks I_O/2 from the start of the
       reset, and a pull-down on the MPB gate node is released early in the
       reset. Drawn in this release.
     - Wake bench from power-down at SS, -40 C, 1.35 V and x = -0.5 (not
       written yet, open item dblinear:spec:settling). Crossing runs outside
       CI (open item release1:crossings).
   * - 4 Power-down leakage over 200 nA
     - serious
     - At FF, 125 C the lvt PMOS units leak about 2.5 nA per square at
       V_SG = 0. The 25 mirror units of the plan leaked 205 nA to 330 nA on
       their own.
     - A pfet_01v8 header MH feeds both PMOS banks and is off in power-down
       (about 2 pA). The outputs are NMOS sinks, which leak from their loads.
       Drawn in this release.
     - Supply bench, ``idd_off_na`` at FF, 125 C and both supplies (not
       written yet, open item dblinear:spec:supply_powerdown).
   * - 5 PMOS diode nodes too slow for settling
     - serious
     - With 64 um2 units the MP1 node held 3.2 pF, and the Sigma copy reached
       1 % only 0.93 us after release at SS, -40 C. Units small enough for a
       pole rule (about 5 um2) broke the mismatch row.
     - The Sigma copy MAX is an NMOS copy of MA at gate A, drawn in this
       release, and the MP1 bank feeds only MPA. Its recovery is budgeted as
       a large-signal step from I_O to I_O/16. Entry 14 later raised MP1 and
       MPA to about 85 um2 per unit.
     - Wake bench at x = -0.5 at every corner and supply (not written yet,
       open item dblinear:spec:settling).
   * - 6 Drain voltages of the copies not budgeted
     - serious
     - MBC's drain moves from 0.54 V (SS, 1.35 V) to 1.10 V (FF, 1.5 V) while
       MB sits at V_B. The loop with the kit's curves gave a squarer of
       -10.6 % at SS, 1.35 V and +0.84 dB at FF, 1.5 V and x = -0.5.
     - Copies run at their reference's V_DS where the budget needs it, and
       the rest is predicted from tables with a V_DS axis, output
       conductance included, at both supplies. The tables are not built yet
       (open item release1:tables).
     - Transfer bench at 3 corners and 2 supplies (not written yet, open
       items dblinear:spec:squarer and dblinear:spec:exponential). Predict
       bench (not written yet, open item dblinear:spec:prediction).
   * - 7 Old trim broke the squarer at FF
     - moderate
     - The residual of the C1/C2 slope trim was budgeted at the TT overdrive.
       At FF, 125 C (V_OV = 0.53 V) it left +3.2 mV at x = 0, a squarer of
       -5.4 %.
     - The x = +1 reset needs no trim, and none is drawn in this release.
     - Transfer bench at FF (not written yet, open item
       dblinear:spec:squarer).
   * - 8 Tables without a W axis
     - moderate
     - The models are binned in W. I_D/W from W = 5 um applied to a 0.707 um
       unit put V_B 58 mV low at SS and the predicted I_OUT 7.3 % high at TT.
     - Tables at each unit's own W, regenerated when sizing changes the unit.
       Not built yet (open item release1:tables).
     - Unit test of one table point against a direct ngspice run of the unit
       (open item release1:tables). Predict bench (not written yet, open item
       dblinear:spec:prediction).
   * - 9 Prediction row not measurable after extraction
     - moderate
     - Sign-off renumbers the extracted devices, and a deck cannot read the
       currents of MPB, MPS or MP1.
     - The row compares the pin currents (VDD, IEXP, IOUT) and the labelled
       nets A, B, the floating gate and the two PMOS gate nets. Branch
       currents are compared on the schematic only.
     - Predict bench and its branch check on the schematic (not written yet,
       open item dblinear:spec:prediction).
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
     - The first whole run, whose time per check is recorded in the report
       "First sign-off run of pseudoexp". It holds no testbench yet, so the
       budget of the benches stays unmeasured.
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
     - Droop row of the wake bench (not written yet, open item
       dblinear:spec:droop).
   * - 11e Gate-offset sensitivity taken at the wrong x
     - minor
     - The sensitivity is largest at x = +0.5 (1.5 % per mV), not at
       x = -0.5 (0.9 % per mV).
     - The budget uses both figures (the architecture, section Systematic
       error budget).
     - No check of its own. The transfer bench measures both ends of x (not
       written yet, open item dblinear:spec:exponential).
   * - 12 Reset to B held node A at an unstable balance
     - serious
     - With the gate tied to B, MF is a fixed 4 I_O sink and node A sees
       about -50 uS through MPA. The cell woke at -6 dB, or at +15 dB with
       73 uA during the reset, depending on which bias came up first.
     - SR1 ties the gate to A, and MF is diode-connected during the reset
       with one stable point at 0.879 V (SS) and 0.860 V (FF). SR1 opens
       before MPR's drain switch and the IIN steering, which take a delayed
       RST. Drawn in this release.
     - Wake bench from power-down at every corner and supply with the gate
       offset printed, and start-up cases with IREF rising after and before
       EN (not written yet, open item dblinear:spec:settling).
   * - 13 Exponential row failed at x = -0.5 with a perfect reset
     - serious
     - With ideal mirrors and k1 = 1/2 the loop read +0.77 dB at SS,
       +0.65 dB at TT and +0.47 dB at FF at x = -0.5. Moderate inversion adds
       +0.39 dB to +0.51 dB of the same sign as the series error.
     - The constant copy MBH is set near 0.45 I_O, which gives +0.09, -0.04
       and -0.24 dB at x = -0.5 in the same model. In this release its size
       is chosen by hand, and the choice from the predicted curve waits on
       open item release1:sizing. The Sigma ratio stays 2.
     - Transfer bench at every corner and supply (not written yet, open item
       dblinear:spec:exponential). Sigma fault at 1.6 (not planted yet, open
       item release1:fault:sigma_ratio).
   * - 14 Mismatch weights left out what the reset stores
     - serious
     - Paired runs at TT and x = 0 gave weights of -1.1, -1.5 and -1.25 for
       MPS, MPR and MPA against the plan's 2, 1.5 and 0.25. With MP1 and MPA
       units of 30 um2 to 50 um2 the 3-sigma was 0.65 dB to 0.73 dB.
     - The tool computes each device's weight from paired runs and sizes
       against their sum (open item release1:sizing). MP1 and MPA need about
       85 um2 per unit.
     - Mismatch bench (not written yet, open item
       dblinear:spec:gain_mismatch). Unit test of the predicted sigma (open
       item release1:sizing). Settling at the larger units by the wake bench
       (open item dblinear:spec:settling).
   * - 15 Output compliance too wide
     - moderate
     - At SS, -40 C, 1.35 V and x = +0.5 MAC with IOUT at VDD carried 4.0 %
       more than MA, a squarer of +6.1 %. At FF, 125 C and a 0.5 V pin MBH
       lost 1.9 % and MAX 1.8 %.
     - The outputs are specified at the voltage of their loads (IOUT at MA's
       drain, IEXP at the OTA's PMOS diode), MAC is in the budget, and the
       datasheet gives the error against pin voltage.
     - Transfer bench with its loads at those voltages (not written yet, open
       items dblinear:spec:squarer and dblinear:spec:exponential). Pin-voltage
       sweep for the datasheet outside CI (open item release1:views).
   * - 16a Header MH leaked at short L
     - minor
     - MH at L = 0.15 um leaks 1.28 uA at FF, 125 C, against 14 pA at
       L = 0.35 um.
     - MH has L of at least 0.35 um. Drawn in this release.
     - Supply bench at FF (not written yet, open item
       dblinear:spec:supply_powerdown).
   * - 16b MPR's drain switch carries DC
     - minor
     - While closed the switch carries I_O, against the plan's rule that no
       switch carries DC.
     - None needed, because MPR is a current source. The architecture now
       requires only that SR1 carries no DC.
     - Nothing to measure.
   * - 16c Supply during the reset
     - minor
     - During the reset the IEXP load carries 25 uA less I_IN (20 uA to
       30 uA), and the early pull-down of the MPB node briefly drives the
       bank at full V_SG.
     - None to the circuit. The supply is measured through that moment.
     - Supply bench during the reset (not written yet, open item
       dblinear:spec:supply_enabled).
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
     - Wake bench at SS (not written yet, open item dblinear:spec:settling).
