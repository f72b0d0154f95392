lunartone offset_dac: IOUT current and supply of the offset DAC over its 64 codes, one code each 40 us
.include $ROOT/cells/offset_dac.spice

* IOUT is held near VZ
.param viout=1.2

* mult_core's tail bias, which bias_ref holds within 3% of 1.25 uA at every
* corner. An ideal source rather than bias_ref itself: with bias_ref in the
* bench the staircase stopped with "timestep too small" at its edges.
.param ib_core=1.25u

Vsup VDD 0 {vdd}
Ibias VDD IB_CORE {ib_core}
* mult_core's tail-bias diode
XMbias IB_DIODE IB_DIODE 0 0 sg13_hv_nmos w=2u l=8u ng=1
Vib_core IB_CORE IB_DIODE 0
* the IB_CORE wire, as in the top cell
Cw_ibc IB_CORE 0 30f

* signed code stepped from -32 to 31, bits of its two's complement word at VDD levels
* A transient rather than a DC sweep: the series switches leave nodes that
* float, and the sweep's operating points found the ladder off at some codes.
* The first code holds 300 us, then each code 40 us, with
* 5 us edges. The low bits count up from 0 while B5 falls at code 0.
Vb0 B0 0 pulse(0 {vdd} 300u 5u 5u 35u 80u)
Vb1 B1 0 pulse(0 {vdd} 340u 5u 5u 75u 160u)
Vb2 B2 0 pulse(0 {vdd} 420u 5u 5u 155u 320u)
Vb3 B3 0 pulse(0 {vdd} 580u 5u 5u 315u 640u)
Vb4 B4 0 pulse(0 {vdd} 900u 5u 5u 635u 1280u)
Vb5 B5 0 pulse({vdd} 0 1540u 5u 5u 10m 20m)

Vdd_dac VDD VDD_DAC 0
Xdac VDD_DAC 0 IB_CORE IOUT B5 B4 B3 B2 B1 B0 offset_dac
Viout IOUT 0 {viout}

.control
set wr_singlescale
set wr_vecnames
* At most 0.1 us a step: at 1 us every run stopped with "timestep too small"
* at the first bit edge, on IB_CORE.
tran 1u 2.86m 0 0.1u
let iout = i(viout)
let idd = i(vdd_dac)
let ib_core = i(vib_core)
let code = (v(b0) + 2 * v(b1) + 4 * v(b2) + 8 * v(b3) + 16 * v(b4) - 32 * v(b5)) / v(vdd)
wrdata offset_dac.txt iout idd ib_core code
.endc
.end
