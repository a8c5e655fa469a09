pseudoexp predict: pin currents and labelled nets after one wake-up, at x = -0.5, 0 and +0.5

* timing: power-down until ten, EN rises, RST falls 1 us later, x = 0 for
* 2 us after release, then x = -0.5, 0 and +0.5, each held tpoint
.param ten=200n tedge=1n trel={ten+1u} tx0={trel+2u} tpoint=1u
.param tstop={tx0+3*tpoint}

* copies for the control section, apart from the node names
.csparam c_tx0={tx0}
.csparam c_tpoint={tpoint}
.csparam c_tstop={tstop}
.csparam c_iref={iref}
.csparam c_vdd={vdd}

XDUT VDD VSS EN RST IREF IIN IEXP IOUT pseudoexp

VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
VRST RST 0 PWL(0 {vdd} {trel} {vdd} {trel+tedge} 0)

* I_O and I_IN from ideal bench sources, into the pins
IREF 0 IREF {iref}
IIN 0 IIN PWL(0 0 {tx0} 0
+ {tx0+tedge} {-0.5*iref} {tx0+tpoint} {-0.5*iref}
+ {tx0+tpoint+tedge} 0 {tx0+2*tpoint} 0
+ {tx0+2*tpoint+tedge} {0.5*iref})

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
tran 1n $&c_tstop 0 5n
let ivdd = -i(vdd)
let iexp = i(viexp)
let iout = i(viout)
let a = v(xdut.a)
let b = v(iref)
let fg = v(xdut.fg)
let pb = v(xdut.pb)
let d1 = v(xdut.d1)
set wr_singlescale
set wr_vecnames
wrdata predict.dat ivdd iexp iout a b fg pb d1
echo "iref $&c_iref vdd $&c_vdd tx0 $&c_tx0 tpoint $&c_tpoint" > predict.sched
.endc
.end
