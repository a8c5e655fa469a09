pseudoexp mismatch: gain error at x = 0 after one wake-up

* power-down until ten, EN rises, RST falls 1 us later, I_EXP read 3 us after release
.param ten=200n tedge=1n trel={ten+1u} tstop={trel+3u}

.csparam c_tstop={tstop}
.csparam c_iref={iref}

XDUT VDD VSS EN RST IREF IIN IEXP IOUT pseudoexp

VDD VDD 0 {vdd}
VSS VSS 0 0
VEN EN 0 PWL(0 0 {ten} 0 {ten+tedge} {vdd})
VRST RST 0 PWL(0 {vdd} {trel} {vdd} {trel+tedge} 0)

* I_O from an ideal bench source, x = 0
IREF 0 IREF {iref}
IIN 0 IIN 0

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
let iexp = i(viexp)
set wr_singlescale
set wr_vecnames
wrdata mismatch.dat iexp
echo "iref $&c_iref tend $&c_tstop" > mismatch.sched
.endc
.end
