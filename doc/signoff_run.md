# First sign-off run of pseudoexp

The run below is `signoff run signoff/dblinear.toml`, started from the project root after `make` on the commit that adds this report, on a machine with 8 cores. It ended in **SIGNOFF OPEN**: every drawn check passed, both layout faults were caught, and the only failing check is `spec`, whose rows all stand in `signoff/pending`.

## Checks

| check | result | time (s) | what it judged |
|---|---|---|---|
| lock | pass | 0.1 | the locked limits and pending rows against their originals |
| drc | pass | 7.2 | the kit's KLayout deck and Magic's full rules, zero errors |
| lvs | pass | 2.3 | 66 devices after merging parallel units, 29 nets, matched uniquely |
| pex | pass | 2.3 | extracted netlist with 2542 fF of wiring capacitance in all |
| lef | pass | 0.5 | size 91.2 um by 133.26 um, 8 pins, no metal outside a PIN or OBS |
| rebuilt | pass | 0.1 | committed netlist and LEF equal to the ones just built |
| spec | open | 0.1 | area measured and failing, every other row without its bench yet |
| goals | n/a | 0.0 | no goal is set |
| faults | pass | 9.4 | fg_short caught by lvs, cut_spacing caught by drc |

The whole run took 17 s of wall time. The faults were caught with these messages:

| fault | caught by | message (shortened) |
|---|---|---|
| fg_short | lvs | port IREF lacks 1 cap_mim_m3_1 bottom plate and also has 1 cap_mim_m3_1 top plate |
| cut_spacing | drc | KLayout via.2, min. via spacing 0.17 um, at (0.8, 52.64) |

## Area

The bounding box is 12170 um2 against the limit of 4000 um2, so the area row stays open. Three layouts were drawn and checked, each clean in DRC and LVS:

| layout | area (um2) | change |
|---|---|---|
| first | 17234 | track and bus pitch 0.5 um and 0.6 um, risers in a zone at the left edge |
| second | 13428 | pitches of 0.46 um, narrower channels, the delay devices reshaped to short wide units |
| third (this run) | 12170 | the risers between the two bus sets placed over device columns |

The devices alone make the limit out of reach with the unit sizes of the architecture. The bank units of 10 um by 10 um and the mirror units of 9.2 um by 9.2 um take 2820 um2 as generator cells at a spacing of 0.3 um, and the 46 NMOS units of 1 um by 8 um another 760 um2. That leaves about 420 um2 for two guard rings, the tap strips that keep every diffusion within 15 um of a tap, about 50 switch and logic devices, and every wire. The gate area is 2610 um2, or 65 % of the limit. Meeting the row needs smaller PMOS units, which the mismatch budget does not allow at present, so the question goes to the sizing step (open item release1:sizing).

## Floating-gate wiring

After the run, `signoff extract signoff/dblinear.toml pseudoexp` wrote `build/extracted/pseudoexp.spice`, and `bin/saaexpsizer wiring pseudoexp` summed every capacitor on the floating gate FG:

| coupling of FG | extracted (fF) | where it acts |
|---|---|---|
| to A | 180.3 | in parallel with C1 |
| to IREF (node B) | 120.2 | in parallel with C2 |
| to every other net | 107.3 | the wiring term of C_P |

The design file estimated the wiring term at 50 fF, so the extraction came out 2.15 times larger. The number in the design file was then renewed to 107 fF, and `bin/saaexpsizer wiring pseudoexp -check` now finds the two within 10 %. The largest parts of the wiring term are FG to VSS (45 fF), FG to D1 (16 fF) and FG to IIN (10 fF).

The coupling to A and to IREF comes mostly from the MIM units themselves. The kit's Magic technology gives 84.03 aF/um2 for metal 4 over metal 3, and the top-plate metal of a 20 um by 20 um unit covers 19.61 um by 19.61 um of its bottom plate, which by hand gives 32.3 fF, or up to 37.8 fF with the edge term of 70.52 aF/um. A separate extraction of a lone unit gave 35.8 fF. In the cell this is 45.1 fF per C1 unit and 40.1 fF per C2 unit, the rest being the metal 4 joins over the bottom-plate bars. Because the device model of cap_mim_m3_1 already holds the plate capacitance, this part looks counted twice. It scales with the units of each capacitor, so it moves k1 only from 0.496 to 0.500, and the benches simulate the extracted netlist as sign-off writes it.

## Not run

No testbench exists yet, so no row of the specification other than the area was measured, mismatch was not simulated, and the OTA is neither sized nor drawn. Each of these stands in `signoff/pending` with its reason.

## CI

`.ci/run` on a clean clone of main, with an empty HOME, took 23 s of wall time on the same machine. It ran `make`, the unit tests (89 passed, 0 failed) and the whole sign-off, which again ended in SIGNOFF OPEN. That clone had no locked originals beside it, so its lock check was not applicable. In CI the originals lie beside the clone and the check compares them.
