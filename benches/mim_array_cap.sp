* MIM array capacitance between TOP and BOT, and the bottom plate's parasitic to VSS, by a 1 MHz AC run

* ports TOP BOT VSS; BOT is driven, TOP and VSS sit at AC ground so each source reads one capacitance
vsmall_top small_top 0 0
vsmall_bot small_bot 0 dc 0 ac 1
vsmall_vss small_vss 0 0
xsmall small_top small_bot small_vss sculpt_mim_array_smallest

vtypical_top typical_top 0 0
vtypical_bot typical_bot 0 dc 0 ac 1
vtypical_vss typical_vss 0 0
xtypical typical_top typical_bot typical_vss sculpt_mim_array

vlarge_top large_top 0 0
vlarge_bot large_bot 0 dc 0 ac 1
vlarge_vss large_vss 0 0
xlarge large_top large_bot large_vss sculpt_mim_array_largest

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let cap_smallest_pf = imag(i(vsmall_top)) / omega * 1e12
let cap_typical_pf = imag(i(vtypical_top)) / omega * 1e12
let cap_largest_pf = imag(i(vlarge_top)) / omega * 1e12
let bottom_smallest_ff = imag(i(vsmall_vss)) / omega * 1e15
let bottom_typical_ff = imag(i(vtypical_vss)) / omega * 1e15
let bottom_largest_ff = imag(i(vlarge_vss)) / omega * 1e15
print cap_smallest_pf
print cap_typical_pf
print cap_largest_pf
print bottom_smallest_ff
print bottom_typical_ff
print bottom_largest_ff
.endc
.end
