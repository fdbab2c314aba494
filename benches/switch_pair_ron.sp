* switch pair on-resistance at Vgs = 0.9 V and Vds = 50 mV

* ports IN A B DNW VSS; each size twice, once with MNA on and once with MNB on
vdnw dnw 0 0.9
vgate gate 0 0.9

vsmall_a small_a 0 0.05
vsmall_b small_b 0 0.05
xsmall_a 0 small_a gate dnw 0 sculpt_switch_pair_smallest
xsmall_b 0 gate small_b dnw 0 sculpt_switch_pair_smallest

vtypical_a typical_a 0 0.05
vtypical_b typical_b 0 0.05
xtypical_a 0 typical_a gate dnw 0 sculpt_switch_pair
xtypical_b 0 gate typical_b dnw 0 sculpt_switch_pair

vlarge_a large_a 0 0.05
vlarge_b large_b 0 0.05
xlarge_a 0 large_a gate dnw 0 sculpt_switch_pair_largest
xlarge_b 0 gate large_b dnw 0 sculpt_switch_pair_largest

.control
set num_threads=1
op
let smallest_kohm = 0.05 / -i(vsmall_a) / 1000
print smallest_kohm
let smallest_kohm = 0.05 / -i(vsmall_b) / 1000
print smallest_kohm
let typical_kohm = 0.05 / -i(vtypical_a) / 1000
print typical_kohm
let typical_kohm = 0.05 / -i(vtypical_b) / 1000
print typical_kohm
let largest_kohm = 0.05 / -i(vlarge_a) / 1000
print largest_kohm
let largest_kohm = 0.05 / -i(vlarge_b) / 1000
print largest_kohm
.endc
.end
