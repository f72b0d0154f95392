lunartone offset_dac: IOUT current and supply of the offset DAC over its 64 codes
.include $ROOT/benches/harness.spice
.include $ROOT/cells/bias_ref.spice
.include $ROOT/cells/offset_dac.spice

* IOUT is held near VZ
.param viout=1.2

* 0 for the standby check
.param enable=1

Vsup VDD 0 {vdd}
Ven ENS 0 {enable * vdd}
Ren ENS EN 1k
Xbias VDD 0 EN VCM VRY VZ0 IB_TIA IB_RST IB_FOLO IB_FOLZ IB_CORE FAST IB_TRIM_NC bias_ref

* bias lines loaded as in the channel, IB_CORE by a copy of mult_core's tail-bias diode
Xloads IB_TIA IB_RST IB_FOLO IB_FOLZ IB_DIODE VDD 0 bias_loads
Vib_core IB_CORE IB_DIODE 0

* signed code swept from -32 to 31, bits of its two's complement word at VDD levels
* The half keeps floor() off the integers.
Vcode CODE 0 0
Bword WORD 0 V = v(code) + 0.5 + 64 * u(-v(code) - 0.5)
Bb5 B5 0 V = (floor(v(word) / 32) - 2 * floor(v(word) / 64)) * v(vdd)
Bb4 B4 0 V = (floor(v(word) / 16) - 2 * floor(v(word) / 32)) * v(vdd)
Bb3 B3 0 V = (floor(v(word) / 8) - 2 * floor(v(word) / 16)) * v(vdd)
Bb2 B2 0 V = (floor(v(word) / 4) - 2 * floor(v(word) / 8)) * v(vdd)
Bb1 B1 0 V = (floor(v(word) / 2) - 2 * floor(v(word) / 4)) * v(vdd)
Bb0 B0 0 V = (floor(v(word)) - 2 * floor(v(word) / 2)) * v(vdd)

Vdd_dac VDD VDD_DAC 0
Xdac VDD_DAC 0 IB_CORE IOUT B5 B4 B3 B2 B1 B0 offset_dac
Viout IOUT 0 {viout}

.control
set wr_singlescale
set wr_vecnames
dc vcode -32 31 1
let iout = i(viout)
let idd = i(vdd_dac)
let ib_core = i(vib_core)
wrdata offset_dac.txt iout idd ib_core
.endc
.end
