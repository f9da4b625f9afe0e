* pga_gain: low-frequency differential gain of the PGA against its nominal step
.include ../spice/pga_ota.spice
.include ../spice/pga.spice
.include ../spice/pga_string.spice
.include ../spice/demodulator.spice

.param vdd=1.8 gain_db=32

* SUPPLY, BIAS, GAIN SELECT
* The amplifiers take their current from the bias block, whose unused
* outputs are tied to the far rail, where they stay saturated.
VDD vdd 0 {vdd}
Iref vdd iref 10u
Xbias vdd 0 iref ib1 ib2 vdd 0 0 0 bias
VG0 g0 0 {gain_db == 0 ? vdd : 0}
VG1 g1 0 {gain_db == 8 ? vdd : 0}
VG2 g2 0 {gain_db == 16 ? vdd : 0}
VG3 g3 0 {gain_db == 24 ? vdd : 0}
VG4 g4 0 {gain_db == 32 ? vdd : 0}

* ELECTRODES
* A floating source between two 1 kOhm skin series resistances, its common
* mode held at mid-supply by two large resistors.
Vsrc srcp srcn dc 0 ac 1
Rcmp srcp mid 100meg
Rcmn srcn mid 100meg
Vmid mid 0 {vdd/2}
Rsp srcp inp 1k
Rsn srcn inn 1k
Cep inp 0 2p
Cen inn 0 2p

* DEVICE UNDER TEST AND NEXT STAGE
XDUT vdd 0 ib1 ib2 inp inn outp outn cms g0 g1 g2 g3 g4 pga
Ccms cms 0 50f  $ common-mode sense input
XDEM vdd 0 vdd outp outn demp demn demodulator

.csparam gain_step_db={gain_db}

.control
set num_threads=1
ac lin 1 100 100
let nominal = 10^(gain_step_db/20)
let measured = mag(v(outp, outn))
let gain_error_pct = 100*(measured/nominal - 1)
print gain_error_pct
.endc
.end
