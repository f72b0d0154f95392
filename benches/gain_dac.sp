lunartone gain_dac: R_L of lpf at each of the 32 gain trim codes, DC
.include $ROOT/cells/lpf.spice
* VZ sits near 0.6 V in the channel; 0.2 uA reads 0.3 V across R_L
.param vz=0.6 iin=0.2u

Vsup VDD 0 {vdd}
Vg4 G4 0 0
Vg3 G3 0 0
Vg2 G2 0 0
Vg1 G1 0 0
Vg0 G0 0 0

* lpf alone, a current into IOUT and VZ held by a source
Iin 0 IN {iin}
Vin IN IOUT 0
Vz VZ 0 {vz}
Xlpf IOUT VZ LPO 0 VDD G4 G3 G2 G1 G0 lpf

* untrimmed copy of today's R_L, the code-0 reference
Iref 0 INR {iin}
Vinr INR REF 0
Vzr VZR 0 {vz}
XRref REF VZR 0 rppd w=0.5u l=366.7u b=7

.control
set wr_singlescale
set wr_vecnames
op
set start = $curplot
let rl_start = (v(ref) - v(vzr)) / i(vinr)

setplot new
set table = $curplot
let supply = {$start}.vdd
let current = {$start}.vin#branch
let rl_ref = vector(32) * 0 + {$start}.rl_start
let code = vector(32) - 16
let rl = vector(32)
let leak = vector(32)
let idd = vector(32)
let index = 0

* R_L with the current on; leakage and supply current with it off, where
* the current that leaves the chain returns through the VZ source
foreach value -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let word = $value + 32 * ($value lt 0)
  let level = {$table}.supply * (floor(word / 16) % 2)
  alter vg4 dc = level
  let level = {$table}.supply * (floor(word / 8) % 2)
  alter vg3 dc = level
  let level = {$table}.supply * (floor(word / 4) % 2)
  alter vg2 dc = level
  let level = {$table}.supply * (floor(word / 2) % 2)
  alter vg1 dc = level
  let level = {$table}.supply * (word % 2)
  alter vg0 dc = level
  alter iin dc = {$table}.current
  op
  let {$table}.rl[{$table}.index] = (v(iout) - v(vz)) / i(vin)
  alter iin dc = 0
  op
  let {$table}.leak[{$table}.index] = -i(vz)
  let {$table}.idd[{$table}.index] = -i(vsup)
  let {$table}.index = {$table}.index + 1
end

setplot $table
setscale code
wrdata gain_dac.txt rl rl_ref leak idd
.endc
.end
