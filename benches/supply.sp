pseudoexp supply: current into VDD powered down, during the reset and at three values of x

* power-down until ten, EN rises, RST falls 1 us later with x = 0, then x
* is xmin, 0 and xmax for tpoint each
.param ten=200n tedge=1n trel={ten+1u} tpoint=1u tstop={trel+3*tpoint}

.csparam c_ten={ten}
.csparam c_trel={trel}
.csparam c_tpoint={tpoint}
.csparam c_tstop={tstop}

XDUT VDD VSS EN RST IREF IIN IEXP IOUT pseudoexp

VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
VRST RST 0 PWL(0 {vdd} {trel} {vdd} {trel+tedge} 0)

* I_O and I_IN from ideal bench sources, into the pins
IREF 0 IREF {iref}
IIN 0 IIN PWL(0 0 {trel} 0
+ {trel+tedge} {iref*xmin} {trel+tpoint} {iref*xmin}
+ {trel+tpoint+tedge} 0 {trel+2*tpoint} 0
+ {trel+2*tpoint+tedge} {iref*xmax})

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
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata supply.dat idd
echo "ten $&c_ten trel $&c_trel tpoint $&c_tpoint" > supply.sched
.endc
.end
