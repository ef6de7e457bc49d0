* switch_twin: V0 of the reset switch and of its twin carrying k·I, and the open switch's leakage
* Xon carries the current in both switches. Xoff holds its drain at the top of the ramp with its
* gate low, so the current into D is what the timing capacitor loses, and its capacitance there is
* what the open switch adds to the ramp node. Xstep gives the closed switch's resistance from
* a 1 mV step, for V0 = k·I·Ron. The open switch's capacitance crosses analyses by plot name,
* because a variable would keep only six digits.

Xon d g dt vdd vss switch_twin
Xoff doff 0 dtoff vdd vss switch_twin
Vdd vdd 0 {vdd}
Vg g 0 {vdd}
Iswitch 0 d 1.05u
Itwin 0 dt 1.05u
Vdoff doff 0 dc 0.27 ac 1
Itwinoff 0 dtoff 1.05u
Xstep dstep g dtstep vdd vss switch_twin
Vstep dstep 0 1m
Itwinstep 0 dtstep 1.05u
Vss vss 0 0

.control
set num_threads=1
op
let v0_mv = 1000 * v(d)
let v0_twin_mv = 1000 * v(dt)
let v0_diff_mv = 1000 * (v(d) - v(dt))
let leak_na = -1e9 * i(Vdoff)
let leak_pct = 100 * leak_na / 1050
let ron_ohm = -1m / i(Vstep)
let v0_ron_error_pct = 100 * (v(d) / (1.05u * ron_ohm) - 1)
echo "v0_mv = $&v0_mv"
echo "v0_twin_mv = $&v0_twin_mv"
echo "v0_diff_mv = $&v0_diff_mv"
echo "leak_na = $&leak_na"
echo "leak_pct = $&leak_pct"
echo "ron_ohm = $&ron_ohm"
echo "v0_ron_error_pct = $&v0_ron_error_pct"
set dc = $curplot
ac lin 1 100k 100k
let c_off = imag(-i(Vdoff)) / (2 * pi * 100e3)
set run = $curplot
option temp=27
ac lin 1 100k 100k
let c_off_ff = {$run}.c_off * 1e15
let c_off_change_ff = ({$run}.c_off - imag(-i(Vdoff)) / (2 * pi * 100e3)) * 1e15
echo "c_off_ff = $&c_off_ff"
echo "c_off_change_ff = $&c_off_change_ff"

* V0 difference against 27 C
op
let v0_diff_change_mv = 1000 * (({$dc}.v(d) - {$dc}.v(dt)) - (v(d) - v(dt)))
echo "v0_diff_change_mv = $&v0_diff_change_mv"
.endc
.end
