* caparray: C_A and C_B of the timing capacitor array, with the plate and wiring parasitics
* Each node sits at mid-ramp while the other is held at AC ground, so coupling counts in both.
* C_B is taken again at 27 C for its drift. Values cross analyses by plot name, because a
* variable would keep only six digits.

Xdut ca cb vss caparray_timing
Vca ca 0 dc 0.15 ac 1
Vcb cb 0 dc 0.15 ac 0
Vss vss 0 0

.control
set num_threads=1
ac lin 1 100k 100k
let c_a = imag(-i(Vca)) / (2 * pi * 100e3)
set first = $curplot
alter vca acmag=0
alter vcb acmag=1
ac lin 1 100k 100k
let c_b = imag(-i(Vcb)) / (2 * pi * 100e3)
set second = $curplot
let c_a_pf = {$first}.c_a * 1e12
let c_b_pf = c_b * 1e12
let ratio = {$first}.c_a / c_b
let ratio_pct = 100 * (ratio - 1)
echo "c_a_pf = $&c_a_pf"
echo "c_b_pf = $&c_b_pf"
echo "ratio = $&ratio"
echo "ratio_pct = $&ratio_pct"
option temp=27
ac lin 1 100k 100k
let c_drift = 100 * ({$second}.c_b / (imag(-i(Vcb)) / (2 * pi * 100e3)) - 1)
echo "c_drift_pct = $&c_drift"
.endc
.end
