* mirror_tree: output currents against the reference and their supply sensitivity
* The ideal sink takes k·I out of P, and the loop drives G until P sits at Vref. Its output is
* bounded to the supply's span, because an unbounded gain finds a second solution with G far
* below ground. C feeds the pair's common source as in the comparator. Each output is judged
* against its ratio of 1.05 uA (P 1, A 1, B 1, T 1, C 2). The supply is stepped by 10 % either
* way inside the run, because {vdd} is not expanded inside .control. The 27 C reference for the
* drift of T over A and B is taken last, in the same run, and read by plot name to keep its digits.

Xmirror vdd g p a b t c mirror_tree
Xpair inp inn dp dn s s diffpair_cmp
Vdd vdd 0 {vdd}
Iref p 0 1.05u
Vvref vref 0 0.35
Bloop g 0 V = v(vdd) - 0.9 * (1 + tanh(1e5 * (v(vref) - v(p))))
Va a 0 0.135
Vb b 0 0.135
Vt t 0 0.27
Vc c s 0
Vinp inp 0 0.27
Vinn inn 0 0.27
Vdp dp 0 0.5
Vdn dn 0 0.5

.control
set num_threads=1
op
let a_ua = 1e6 * i(Va)
let b_ua = 1e6 * i(Vb)
let t_ua = 1e6 * i(Vt)
let c_ua = 1e6 * i(Vc)
let a_err_pct = 100 * (a_ua / 1.05 - 1)
let b_err_pct = 100 * (b_ua / 1.05 - 1)
let t_err_pct = 100 * (t_ua / 1.05 - 1)
let c_err_pct = 100 * (c_ua / 2.1 - 1)
echo "a_ua = $&a_ua"
echo "b_ua = $&b_ua"
echo "t_ua = $&t_ua"
echo "c_ua = $&c_ua"
echo "a_err_pct = $&a_err_pct"
echo "b_err_pct = $&b_err_pct"
echo "t_err_pct = $&t_err_pct"
echo "c_err_pct = $&c_err_pct"
set nominal = $curplot
let vnom = v(vdd)
let vlow = 0.9 * vnom
let vhigh = 1.1 * vnom
set vlow = $&vlow
set vhigh = $&vhigh

alter Vdd dc = $vlow
op
set low = $curplot
alter Vdd dc = $vhigh
op
set high = $curplot

let a_pct_per_v = 100 * (i(Va) - {$low}.i(Va)) / {$nominal}.i(Va) / (0.2 * {$nominal}.vnom)
let b_pct_per_v = 100 * (i(Vb) - {$low}.i(Vb)) / {$nominal}.i(Vb) / (0.2 * {$nominal}.vnom)
let t_pct_per_v = 100 * (i(Vt) - {$low}.i(Vt)) / {$nominal}.i(Vt) / (0.2 * {$nominal}.vnom)
let c_pct_per_v = 100 * (i(Vc) - {$low}.i(Vc)) / {$nominal}.i(Vc) / (0.2 * {$nominal}.vnom)
echo "a_pct_per_v = $&a_pct_per_v"
echo "b_pct_per_v = $&b_pct_per_v"
echo "t_pct_per_v = $&t_pct_per_v"
echo "c_pct_per_v = $&c_pct_per_v"

* Matching and drift
let ab_err_pct = 100 * ({$nominal}.i(Va) / {$nominal}.i(Vb) - 1)
echo "ab_err_pct = $&ab_err_pct"
alter Vdd dc = {$nominal}.vnom
option temp=27
op
let ta_drift_pct = 100 * (({$nominal}.i(Vt) / {$nominal}.i(Va)) / (i(Vt) / i(Va)) - 1)
let tb_drift_pct = 100 * (({$nominal}.i(Vt) / {$nominal}.i(Vb)) / (i(Vt) / i(Vb)) - 1)
echo "ta_drift_pct = $&ta_drift_pct"
echo "tb_drift_pct = $&tb_drift_pct"
.endc
.end
