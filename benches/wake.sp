pseudoexp wake: settling after release and droop over 100 us, at three values of x

* each run: power-down until ten, EN rises with x applied, RST falls 1 us later;
* I_EXP is read until tsettle after release, and the droop from 2 us after
* release over tdroop; IREF rises at tiref, before EN but in the last two
* runs, the last at tlatest after EN, the least latest arrival of I_O judged
* on the exponential alone that the datasheet's operating limits give
.param x=0 tiref=10n tlatest=600n
.param ten=200n tedge=1n trel={ten+1u} tsettle=10u tdroop=100u
.param tstop={trel+2u+tdroop+100n}

.csparam c_trel={trel}
.csparam c_tsettle={tsettle}
.csparam c_tdroop={tdroop}
.csparam c_tstop={tstop}
.csparam c_xmin={xmin}
.csparam c_xmax={xmax}
.csparam c_tlate={ten+100n}
.csparam c_tlatest={ten+tlatest}

XDUT VDD VSS EN RST IREF IIN IEXP IOUT pseudoexp

VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
VRST RST 0 PWL(0 {vdd} {trel} {vdd} {trel+tedge} 0)

* I_O and I_IN from ideal bench sources, into the pins
IREF 0 IREF PWL(0 0 {tiref} 0 {tiref+tedge} {iref})
IIN 0 IIN PWL(0 0 {ten} 0 {ten+tedge} {iref*x})

* IEXP into a pfet_01v8_lvt diode of 2 x 5 um / 1 um, the expected size of
* the OTA's tail diode, on a supply of its own
VLOAD VLOAD 0 {vdd}
XLOAD1 LOAD LOAD VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=5 l=1
XLOAD2 LOAD LOAD VLOAD VLOAD sky130_fd_pr__pfet_01v8_lvt w=5 l=1
VIEXP LOAD IEXP 0

* IOUT held at the voltage of MA's drain
EIOUT FOLLOW 0 xdut.D1 0 1
VIOUT FOLLOW IOUT 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam x = $&c_xmin
reset
tran 1n $&c_tstop 0 10n
let iexp = i(viexp)
let fg = v(xdut.fg)
let a = v(xdut.a)
let b = v(iref)
wrdata wake1.dat iexp fg a b

alterparam x = 0
reset
tran 1n $&c_tstop 0 10n
let iexp = i(viexp)
let fg = v(xdut.fg)
let a = v(xdut.a)
let b = v(iref)
wrdata wake2.dat iexp fg a b

alterparam x = $&c_xmax
reset
tran 1n $&c_tstop 0 10n
let iexp = i(viexp)
let fg = v(xdut.fg)
let a = v(xdut.a)
let b = v(iref)
wrdata wake3.dat iexp fg a b

* IREF rising 100 ns after EN, at x = 0
alterparam x = 0
alterparam tiref = $&c_tlate
reset
tran 1n $&c_tstop 0 10n
let iexp = i(viexp)
let fg = v(xdut.fg)
let a = v(xdut.a)
let b = v(iref)
wrdata wake4.dat iexp fg a b

* IREF rising at the latest arrival, at x = 0
alterparam tiref = $&c_tlatest
reset
tran 1n $&c_tstop 0 10n
let iexp = i(viexp)
let fg = v(xdut.fg)
let a = v(xdut.a)
let b = v(iref)
wrdata wake5.dat iexp fg a b

echo "runs 5 trel $&c_trel tsettle $&c_tsettle tdroop $&c_tdroop" > wake.sched
.endc
.end
