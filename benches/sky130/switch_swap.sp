* switch_swap: the load that the input-swap switches put on each ramp node, in both phases
* A and B are the ramp nodes and P and N go to the comparator's gates. Xstraight has S high and
* Xcrossed has SB high. Each ramp's capacitance is taken with the other at AC ground, and the
* difference is in % of the 2 pF timing capacitor. Values cross analyses by plot name, because
* a variable would keep only six digits.

Xstraight a1 b1 p1 n1 vdd 0 vss switch_swap
Xcrossed a2 b2 p2 n2 0 vdd vss switch_swap
Va1 a1 0 dc 0.15 ac 1
Vb1 b1 0 dc 0.15 ac 0
Va2 a2 0 dc 0.15 ac 1
Vb2 b2 0 dc 0.15 ac 0
Vdd vdd 0 {vdd}
Vss vss 0 0

.control
set num_threads=1
ac lin 1 100k 100k
let c_a1 = imag(-i(Va1)) / (2 * pi * 100e3)
let c_a2 = imag(-i(Va2)) / (2 * pi * 100e3)
set first = $curplot
alter va1 acmag=0
alter va2 acmag=0
alter vb1 acmag=1
alter vb2 acmag=1
ac lin 1 100k 100k
let c_b1 = imag(-i(Vb1)) / (2 * pi * 100e3)
let c_b2 = imag(-i(Vb2)) / (2 * pi * 100e3)
let straight_a_ff = {$first}.c_a1 * 1e15
let straight_b_ff = c_b1 * 1e15
let crossed_a_ff = {$first}.c_a2 * 1e15
let crossed_b_ff = c_b2 * 1e15
let straight_pct = 100 * ({$first}.c_a1 - c_b1) / 2p
let crossed_pct = 100 * ({$first}.c_a2 - c_b2) / 2p
echo "straight_a_ff = $&straight_a_ff"
echo "straight_b_ff = $&straight_b_ff"
echo "crossed_a_ff = $&crossed_a_ff"
echo "crossed_b_ff = $&crossed_b_ff"
echo "straight_diff_pct = $&straight_pct"
echo "crossed_diff_pct = $&crossed_pct"
.endc
.end
