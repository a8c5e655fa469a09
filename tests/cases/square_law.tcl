# design point of the square-law hand check in tests/predict.test: the
# first layout's sizes, held here so that resizing the cell leaves the check alone

kit sky130A

param iref 10e-6
param vdd_min 1.35

# floating-gate load, for C1 = C2 + C_P; the wiring term comes from
# `saaexpsizer wiring pseudoexp` on the extracted layout and is renewed by hand
param cp_gate_ff 760
param cp_wiring_ff 107
# the first layout's wiring to A and to IREF was not split out of the
# extraction; 0 keeps the hand check's k1
param c1_wiring_ff 0
param c2_wiring_ff 0

# matched NMOS array, one unit device for MA, MB and MF
device MA  nfet_01v8_lvt w 1 l 8 units 4
device MB  nfet_01v8_lvt w 1 l 8 units 4
device MF  nfet_01v8_lvt w 1 l 8 units 16
device MAC nfet_01v8_lvt w 1 l 8 units 4
device MAX nfet_01v8_lvt w 1 l 8 units 8
device MBC nfet_01v8_lvt w 1 l 8 units 8

# constant copy, 1.8 units of MB for about 0.45 I_O
device MBH nfet_01v8_lvt w 0.9 l 8 units 2

# PMOS banks
device MPB pfet_01v8_lvt w 10 l 10 units 2
device MPS pfet_01v8_lvt w 10 l 10 units 8
device MPR pfet_01v8_lvt w 10 l 10 units 4
device MP1 pfet_01v8_lvt w 9.2 l 9.2 units 5
device MPA pfet_01v8_lvt w 9.2 l 9.2 units 5

# supply header
device MH pfet_01v8 w 5 l 0.35 units 6

# reset switch SR1, MPR drain switch, IIN steering
device SR1N nfet_01v8_lvt w 0.42 l 0.15 units 1
device SR1P pfet_01v8_lvt w 2 l 0.35 units 1
device SWR  pfet_01v8_lvt w 2 l 0.35 units 1

# MPR steered to VSS after release, so that SWR is off with its source at V_A;
# left to pull RD up to VH, SWR leaked 0.61 uA into A at FF and 125 C
device SWG  nfet_01v8 w 0.42 l 0.15 units 1
device SI1N nfet_01v8_lvt w 1 l 0.15 units 1
device SI1P pfet_01v8_lvt w 2 l 0.35 units 1
device SI2N nfet_01v8_lvt w 1 l 0.15 units 1
device SI2P pfet_01v8_lvt w 2 l 0.35 units 1

# power-down pull-downs and pull-ups
device PDA  nfet_01v8 w 0.42 l 0.15 units 1
device PDB  nfet_01v8 w 0.42 l 0.15 units 1
device PUPB pfet_01v8 w 0.84 l 0.15 units 1
device PUD1 pfet_01v8 w 0.84 l 0.15 units 1

# MPB gate pull-down, weak so that it stops near V_SG
device KPB nfet_01v8_lvt w 0.42 l 4 units 1

# EN and RST logic
device INVENN nfet_01v8 w 0.42 l 0.15 units 1
device INVENP pfet_01v8 w 0.84 l 0.15 units 1
device INVR1N nfet_01v8 w 0.42 l 0.15 units 1
device INVR1P pfet_01v8 w 0.84 l 0.15 units 1
device INVR2N nfet_01v8 w 0.42 l 0.15 units 1
device INVR2P pfet_01v8 w 0.84 l 0.15 units 1
device INVR3N nfet_01v8 w 0.42 l 0.15 units 1
device INVR3P pfet_01v8 w 0.84 l 0.15 units 1
device INVR4N nfet_01v8 w 0.42 l 0.15 units 1
device INVR4P pfet_01v8 w 0.84 l 0.15 units 1

# release delay of the MPR switch and the steering, about 10 ns
device DLR1N nfet_01v8 w 0.42 l 4 units 1
device DLR1P pfet_01v8 w 0.84 l 4 units 1
device DLR2N nfet_01v8 w 0.42 l 4 units 1
device DLR2P pfet_01v8 w 0.84 l 4 units 1
device CDR   nfet_01v8 w 8 l 2 units 1

# end of the MPB pull-down on the level of PB (the first layout ended it
# after a delay from EN, with devices that the cell no longer has)
device REP pfet_01v8_lvt w 10 l 10 units 6
device LD   nfet_01v8 w 0.42 l 8 units 10
device PDLV nfet_01v8 w 0.42 l 0.5 units 1
device NORN1 nfet_01v8 w 0.42 l 0.15 units 1
device NORN2 nfet_01v8 w 0.42 l 0.15 units 1
device NORP1 pfet_01v8 w 0.84 l 0.15 units 1
device NORP2 pfet_01v8 w 0.84 l 0.15 units 1

# coupling capacitors, C1 from A and C2 from B to the floating gate
capacitor C1 w 20 l 20 units 4
capacitor C2 w 20 l 20 units 3
