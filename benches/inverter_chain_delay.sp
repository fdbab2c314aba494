* inverter chain delay from IN to OUT into one control line of 0.6 pF, supplied from VB at twice vdd

* ports IN OUT VDD VSS
vsupply vb 0 {2*vdd}
vin in 0 pulse(0 {2*vdd} 10n 1n 1n 49n 100n)
xchain in out vb 0 sculpt_inverter_chain
cload out 0 0.6p

.control
set num_threads=1
tran 5p 110n
let half = v(vb)[0] / 2
let low = v(vb)[0] / 10
let high = v(vb)[0] * 9 / 10

* the chain inverts, so OUT falls on the rising input
meas tran fall_s trig v(in) val=$&half rise=1 targ v(out) val=$&half fall=1
meas tran rise_s trig v(in) val=$&half fall=1 targ v(out) val=$&half rise=1
meas tran fall_edge_s trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
meas tran rise_edge_s trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1

let delay_fall_ns = fall_s * 1e9
let delay_rise_ns = rise_s * 1e9
* worst of the two
let delay_ns = (delay_fall_ns + delay_rise_ns + abs(delay_fall_ns - delay_rise_ns)) / 2
let edge_fall_ns = fall_edge_s * 1e9
let edge_rise_ns = rise_edge_s * 1e9
print delay_ns
print delay_rise_ns
print delay_fall_ns
print edge_rise_ns
print edge_fall_ns
.endc
.end
