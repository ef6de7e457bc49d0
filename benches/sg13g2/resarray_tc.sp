* resarray_tc: R, T and h of the SG13G2 timing resistor array against their 27 C values
* Both strings sit at about the voltages the oscillator gives them (Vref 0.3 V, Vth - V0 0.23 V),
* with the body at ground.

Xdut rp rn tp tn vss resarray_timing
Vrp rp 0 0.3
Vrn rn 0 0
Vtp tp 0 0.28
Vtn tn 0 0.05
Vss vss 0 0

.control
set num_threads=1
op
let r_run = 0.3 / -i(Vrp)
let t_run = 0.23 / -i(Vtp)
set r_run = $&r_run
set t_run = $&t_run
option temp=27
op
let r_ref = 0.3 / -i(Vrp)
let t_ref = 0.23 / -i(Vtp)
let r_drift = 100 * ($r_run / r_ref - 1)
let t_drift = 100 * ($t_run / t_ref - 1)
let h_drift = 100 * (($t_run / $r_run) / (t_ref / r_ref) - 1)
echo "r_ohm = $r_run"
echo "t_ohm = $t_run"
echo "r_drift_pct = $&r_drift"
echo "t_drift_pct = $&t_drift"
echo "h_drift_pct = $&h_drift"
let h_run = $t_run / $r_run
echo "h = $&h_run"
.endc
.end
