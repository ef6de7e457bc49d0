* diffpair_cmp: input offset of the comparator pair with an ideal tail
* vos_mv is V(INP) - V(INN) in mV at which the two drains carry equal currents, so a positive
* value means DP carries more than DN with both inputs at 0.27 V. A sweep of +-30 mV holds some
* 25 sigma of the Pelgrom estimate, and a run whose currents never cross fails.

Xdut inp inn dp dn s s diffpair_cmp
Itail 0 s 2.1u
Vcm cm 0 0.27
Vdiff diff 0 0
Einp inp cm diff 0 0.5
Einn inn cm diff 0 -0.5
Vdp dp 0 0.5
Vdn dn 0 0.5

.control
set num_threads=1
dc Vdiff -30m 30m 0.1m
let unbalance = i(Vdp) - i(Vdn)
meas dc vos find v(diff) when unbalance=0
let vos_mv = 1000 * vos
echo "vos_mv = $&vos_mv"
.endc
.end
