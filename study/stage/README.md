# Stage sizing

The stage now pumps A and B with lines of VIN and drives every switch from control nodes that swing VB = 2·VIN. We sized the input pair (MNA, MNB), the clamps (MRA, MRB), the resets (MQA, MQB), the transfer switches (MSA, MSB), the auxiliary inverters (MXNA with MXPA, MXNB with MXPB) and the control capacitors against the stage rows at both ends of the clock band. The pump capacitor stays at two units of 24.84 um a node (2.5 pF). Every figure below but those of the five-stage chain comes from the stage bench (`sculpt.benches.stage`).

| row | figure | bound | at |
| --- | --- | --- | --- |
| stage_gain | gain_v, OUT - IN at 1 uA | at least 0.5 V | 2 and 8 MHz |
| stage_cs_ratio | cs_ratio, Cs/C of node A | at most 0.04 | 2 and 8 MHz |
| stage_reverse_charge | reverse_pc, backward charge a cycle | at most 0.04 pC | 2 and 8 MHz |
| stage_junction | junction_v, largest forward bias of a junction | at most 0.3 V | 2 and 8 MHz |
| stage_budget | budget_ratio, gain over VIN·C/(C + Cs) - I/(2·(C + Cs)·f) | at least 0.95 | 2 and 8 MHz |
| stage_transfer_settling, stage_refill_settling | time constants of MSA and MNB in their window | at least 3 | 2 and 8 MHz |
| stage_control_swing | lowest peak of PA, PB, QA, QB above IN, over VB | at least 0.9 | 2 and 8 MHz |
| stage_area | bounding box of sculpt_stage | at most 4,200 um2 | layout |

## Method

The bench holds a middle stage between two others. The stage before it gives its HA, HB, XA and XB loads to the device's control nodes, and the stage after it drives the device's transfer switches from its own control nodes, with its own H and X inputs from ideal pulses on its OUT. Every OUT is held by an ideal source at a few levels, and the mean current over whole settled cycles is interpolated to 1 uA at the highest crossing. The lines are ideal.

| f | edge (10 to 90 %) | overlap (both pump lines fully high) | margin (pump ramp to control ramp) | CP1 flat top |
| --- | --- | --- | --- | --- |
| 2 MHz | 10 ns | 20 ns | 10 ns | 160 ns |
| 8 MHz | 5 ns | 10 ns | 5 ns | 17.5 ns |

CW1 and CW2 are the exact complements of CP1 and CP2, so CW1 starts to rise as CP1 starts to fall. Settling counts ln(peak/end) of the transfer (MSA, MSB) and refill (MNA, MNB) currents between CP1 or CP2 starting to rise and starting to fall, which is the number of time constants for an exponential decay, up to 10. The kit's pocket to deep n-well diode and deep n-well to substrate diode are added from the areas that the bench reads off the layout (pocket IN 137.3 um2, pockets A and B 52.0 um2 each, deep n-well 342.7 um2).

The kit's combined pw2dn card carries a series resistance of 0.9 nohm per unit of area. With it every transient of the bench stopped on "timestep too small" within its first cycles, at every reltol, trtol, gmin and solver tried, and a copy of the card with rs = 0 ran through. The bench therefore loads the kit's noresistor card of the same junction from the ngspice library and sets its corner multipliers from the combined models' own parameters, which makes the two cards equal but for rs and a 16 V breakdown voltage.

    python3 study/stage/sweep.py chosen first first_aux_n1 first_reset_l1 plan --points ss-20,tt27,ff85 --jobs 6
    python3 study/stage/extracted.py chosen t4.5_p14.5_q10.5   # then signoff run on each configuration it prints
    python3 study/stage/chain.py chosen plan --jobs 6

`sweep.py` runs the bench on each variant's schematic with the wells of the present layout. `extracted.py` draws each variant with the stage's layout generator and writes a copy of `signoff/pump5.toml` that points at it, so that `signoff run ... --only drc,lvs,pex,spec` judges its extracted netlist. Work files go to `build/study/stage/`.

## Schematic results

Sizes are W/L in um with nf = 1, and control capacitors are one unit of the side given. The chosen sizes are input 3.5/0.35, clamp 0.42/0.35, reset 0.42/1, transfer 3.5/0.35, auxiliary devices 0.42/0.35, CPA and CPB 12 um and CQA and CQB 9 um. The sweep run below took 12.1 CPU minutes (2 min 21 s on 6 cores).

| variant | changes from the chosen sizes | PVT | f | gain_v | budget_ratio | rout_kohm | cs_ratio | reverse_pc | junction_v | transfer_tau | refill_tau | swing_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| chosen | none | ss -20 C | 2 MHz | 0.3559 | 1.000 | 88.1 | 0.0140 | 0.0089 | 0.445 | 10 | 10 | 0.953 |
| chosen | none | ss -20 C | 8 MHz | 0.4219 | 1.000 | 22.2 | 0.0140 | 0.0084 | 0.507 | 4.07 | 4.80 | 0.958 |
| chosen | none | tt 27 C | 2 MHz | 0.3446 | 0.999 | 99.3 | 0.0141 | 0.0093 | 0.277 | 10 | 10 | 0.940 |
| chosen | none | tt 27 C | 8 MHz | 0.4191 | 1.000 | 24.9 | 0.0141 | 0.0093 | 0.346 | 4.86 | 5.26 | 0.942 |
| chosen | none | ff 85 C | 2 MHz | 0.3318 | 0.999 | 112.3 | 0.0134 | 0.0096 | 0.117 | 10 | 10 | 0.916 |
| chosen | none | ff 85 C | 8 MHz | 0.4160 | 1.000 | 28.2 | 0.0134 | 0.0098 | 0.182 | 5.39 | 5.64 | 0.927 |
| first | input 3/0.35, transfer 3/0.35, reset 0.42/0.35, CQ 7 um | ss -20 C | 2 MHz | 0.3556 | 0.999 | 88.4 | 0.0138 | 0.0077 | 0.449 | 10 | 10 | 0.924 |
| first | same | ss -20 C | 8 MHz | 0.4217 | 1.000 | 22.4 | 0.0138 | 0.0069 | 0.505 | 3.61 | 4.14 | 0.950 |
| first | same | tt 27 C | 2 MHz | 0.3449 | 0.999 | 99.2 | 0.0138 | 0.0081 | 0.290 | 10 | 10 | 0.869 |
| first | same | tt 27 C | 8 MHz | 0.4190 | 1.000 | 25.1 | 0.0138 | 0.0078 | 0.345 | 4.28 | 4.56 | 0.917 |
| first | same | ff 85 C | 2 MHz | 0.3320 | 0.999 | 112.3 | 0.0135 | 0.0083 | 0.139 | 10 | 10 | 0.792 |
| first | same | ff 85 C | 8 MHz | 0.4160 | 1.000 | 28.2 | 0.0135 | 0.0083 | 0.188 | 4.74 | 4.92 | 0.867 |
| first_aux_n1 | first, and aux_n 1/0.35 | ss -20 C | 2 MHz | 0.3554 | 0.999 | 88.3 | 0.0144 | 0.0075 | 0.453 | 10 | 10 | 0.917 |
| first_aux_n1 | same | ss -20 C | 8 MHz | 0.4213 | 0.999 | 22.4 | 0.0144 | 0.0068 | 0.505 | 3.55 | 4.12 | 0.942 |
| first_aux_n1 | same | tt 27 C | 2 MHz | 0.3445 | 0.999 | 99.1 | 0.0145 | 0.0080 | 0.294 | 10 | 10 | 0.861 |
| first_aux_n1 | same | tt 27 C | 8 MHz | 0.4186 | 0.999 | 25.1 | 0.0145 | 0.0077 | 0.348 | 4.24 | 4.54 | 0.907 |
| first_aux_n1 | same | ff 85 C | 2 MHz | 0.3316 | 0.999 | 112.2 | 0.0147 | 0.0083 | 0.143 | 10 | 10 | 0.785 |
| first_aux_n1 | same | ff 85 C | 8 MHz | 0.4155 | 1.000 | 28.2 | 0.0147 | 0.0082 | 0.193 | 4.71 | 4.89 | 0.856 |
| first_reset_l1 | first, and reset 0.42/1 | ss -20 C | 2 MHz | 0.3557 | 0.999 | 88.4 | 0.0138 | 0.0077 | 0.443 | 10 | 10 | 0.940 |
| first_reset_l1 | same | ss -20 C | 8 MHz | 0.4217 | 1.000 | 22.4 | 0.0138 | 0.0068 | 0.500 | 3.55 | 4.10 | 0.957 |
| first_reset_l1 | same | tt 27 C | 2 MHz | 0.3449 | 0.999 | 99.2 | 0.0138 | 0.0080 | 0.274 | 10 | 10 | 0.909 |
| first_reset_l1 | same | tt 27 C | 8 MHz | 0.4190 | 1.000 | 25.1 | 0.0138 | 0.0077 | 0.338 | 4.21 | 4.52 | 0.938 |
| first_reset_l1 | same | ff 85 C | 2 MHz | 0.3320 | 0.999 | 112.3 | 0.0135 | 0.0082 | 0.117 | 10 | 10 | 0.866 |
| first_reset_l1 | same | ff 85 C | 8 MHz | 0.4160 | 1.000 | 28.3 | 0.0135 | 0.0082 | 0.175 | 4.67 | 4.87 | 0.911 |
| plan | input and transfer 1/0.35, reset 0.42/0.35, CP and CQ 7 um | ss -20 C | 2 MHz | 0.3563 | 1.000 | 88.2 | 0.0126 | 0.0023 | 0.357 | 9.38 | 10 | 0.929 |
| plan | same | ss -20 C | 8 MHz | 0.4036 | 0.955 | 40.9 | 0.0126 | 0.0018 | 0.410 | 0.95 | 1.16 | 0.943 |
| plan | same | tt 27 C | 2 MHz | 0.3454 | 1.000 | 99.0 | 0.0125 | 0.0024 | 0.201 | 10 | 10 | 0.878 |
| plan | same | tt 27 C | 8 MHz | 0.4046 | 0.964 | 39.8 | 0.0125 | 0.0017 | 0.252 | 1.18 | 1.36 | 0.922 |
| plan | same | ff 85 C | 2 MHz | 0.3325 | 0.999 | 112.2 | 0.0120 | 0.0025 | 0.115 | 10 | 10 | 0.805 |
| plan | same | ff 85 C | 8 MHz | 0.4042 | 0.970 | 40.4 | 0.0120 | 0.0016 | 0.101 | 1.39 | 1.54 | 0.876 |

The gain follows equations 8 and 9 within 0.2 % wherever the switches settle, and rout is 1/(2·(C + Cs)·f) (88 to 112 kohm at 2 MHz, with C from 2.9 pF at ss to 2.3 pF at ff). The 1 um switches of the plan's chain probe settle only about one time constant in the 17.5 ns window at 8 MHz and lose 3 to 4.5 % of the gain there, so the input and transfer switches went to 3.5 um. Each control node carries the gate of a 3.5 um switch, the gate of the previous stage's transfer switch (through its MXPA) and its wiring, so the control capacitors went from the plan's 0.1 pF to 0.30 pF (CP) and 0.17 pF (CQ). A reset at L = 1 um fights less with CW as it rises, which lifted the worst swing ratio from 0.792 to 0.866 at ff and 85 C and 2 MHz, and the larger CQ did the rest.

## Extracted results

The sign-off judges the extracted netlist. The run below is `signoff run signoff/pump5.toml -v -j 6` on 2026-12-24 (2 min 29 s, 12.1 CPU minutes), on the layout of 4,085 um2. The layout adds about 30 fF to A, which takes Cs/C from 0.014 to 0.021 to 0.022, and about 16 fF of wiring to each control node, which costs about 0.05 of swing.

| PVT | f | gain_v | budget_ratio | rout_kohm | c_pf | cs_ratio | reverse_pc | junction_v | transfer_tau | refill_tau | swing_ratio |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss -20 C | 2 MHz | 0.3560 | 0.998 | 83.8 | 2.917 | 0.0209 | 0.0083 | 0.492 | 10 | 10 | 0.908 |
| ss 27 C | 2 MHz | 0.3558 | 0.998 | 83.9 | 2.917 | 0.0216 | 0.0087 | 0.424 | 10 | 10 | 0.904 |
| ss 85 C | 2 MHz | 0.3551 | 0.997 | 84.2 | 2.917 | 0.0224 | 0.0090 | 0.344 | 10 | 10 | 0.900 |
| tt -20 C | 2 MHz | 0.3455 | 0.996 | 94.3 | 2.609 | 0.0210 | 0.0085 | 0.399 | 10 | 10 | 0.891 |
| tt 27 C | 2 MHz | 0.3450 | 0.995 | 94.4 | 2.609 | 0.0217 | 0.0087 | 0.328 | 10 | 10 | 0.887 |
| tt 85 C | 2 MHz | 0.3448 | 0.995 | 94.3 | 2.609 | 0.0225 | 0.0090 | 0.249 | 10 | 10 | 0.884 |
| ff -20 C | 2 MHz | 0.3329 | 0.994 | 107.1 | 2.317 | 0.0210 | 0.0085 | 0.302 | 10 | 10 | 0.873 |
| ff 27 C | 2 MHz | 0.3329 | 0.994 | 106.3 | 2.317 | 0.0217 | 0.0087 | 0.233 | 10 | 10 | 0.871 |
| ff 85 C | 2 MHz | 0.3328 | 0.995 | 106.2 | 2.317 | 0.0224 | 0.0090 | 0.162 | 10 | 10 | 0.868 |
| ss -20 C | 8 MHz | 0.4182 | 0.996 | 21.7 | 2.917 | 0.0209 | 0.0073 | 0.554 | 2.72 | 3.93 | 0.912 |
| ss 27 C | 8 MHz | 0.4176 | 0.996 | 22.0 | 2.917 | 0.0216 | 0.0074 | 0.496 | 2.62 | 3.53 | 0.908 |
| ss 85 C | 8 MHz | 0.4169 | 0.995 | 22.5 | 2.917 | 0.0224 | 0.0076 | 0.431 | 2.44 | 3.12 | 0.904 |
| tt -20 C | 8 MHz | 0.4160 | 0.997 | 23.7 | 2.609 | 0.0210 | 0.0080 | 0.466 | 4.00 | 4.86 | 0.896 |
| tt 27 C | 8 MHz | 0.4155 | 0.997 | 23.9 | 2.609 | 0.0217 | 0.0082 | 0.404 | 3.66 | 4.33 | 0.892 |
| tt 85 C | 8 MHz | 0.4150 | 0.996 | 24.2 | 2.609 | 0.0225 | 0.0083 | 0.334 | 3.29 | 3.81 | 0.887 |
| ff -20 C | 8 MHz | 0.4130 | 0.997 | 26.5 | 2.317 | 0.0210 | 0.0085 | 0.371 | 5.34 | 5.98 | 0.876 |
| ff 27 C | 8 MHz | 0.4126 | 0.997 | 26.6 | 2.317 | 0.0217 | 0.0087 | 0.309 | 4.78 | 5.30 | 0.872 |
| ff 85 C | 8 MHz | 0.4122 | 0.996 | 26.8 | 2.317 | 0.0224 | 0.0088 | 0.241 | 4.23 | 4.64 | 0.868 |

Cs/C, reverse charge, the budget ratio and refill settling are met at every point and both frequencies. The other rows are missed, each for its own reason.

- **Gain.** A stage on pump lines of VIN gains at most VIN·C/(C + Cs), 0.44 V here, so the row of 0.5 V, set for 0.9 V pump clocks, cannot be met in this architecture. The stage gains 0.333 to 0.356 V at 2 MHz and 0.412 to 0.418 V at 8 MHz, which is what equation 8 asks.
- **Junction.** The worst junction is the drain of MXPA in its n-well (V(GA) - V(HA)) at every point, 0.49 V at 2 MHz and 0.55 V at 8 MHz at ss and -20 C. As CP1 falls and CW1 rises together, MXPA lets GA go once HA is within |Vtp| of XA, and MXNA takes GA only once XA is a threshold above A, so GA is left up to about Vtn + |Vtp|/2 - VB/2 plus the overdrive above the falling HA. The plan's two timing rules fight here: MXNA must take GA before HA falls (R27), but QA cannot rise while PA is high, because MQA, gated by PA, resets it.
- **Control swing.** At ff the kit's MIM is 11 % low and the same gates load it, so PA reaches 0.781 V and QA 0.789 V above IN (0.868 of VB), and tt misses by 0.01 to 0.02.
- **Transfer settling at 8 MHz.** MSA settles 2.44 time constants at ss and 85 C in the 17.5 ns flat top. The same extracted netlist settles 3.98 at 7 MHz and 6.03 at 6 MHz (stage bench run by hand on that run's ss 85 C netlist, 5 ns edges and 10 ns overlap).

## Attempts on the missed rows

| attempt | sizes | area (um2) | worst transfer_tau at 8 MHz | worst swing_ratio | worst junction_v | run |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | first: input and transfer 3/0.35, reset 0.42/0.35, CP 12 um, CQ 7 um | (not drawn) | 3.61 (ss -20 C, schematic) | 0.792 (ff 85 C, schematic) | 0.505 (schematic) | sweep above |
| 2 | chosen: input and transfer 3.5/0.35, reset 0.42/1, CP 12 um, CQ 9 um | 4,085 | 2.44 (ss 85 C) | 0.868 (ff 85 C) | 0.554 | sign-off run above |
| 3 | transfer 4.5/0.35, CP 14.5 um, CQ 10.5 um, the rest chosen | 4,905 | 3.43 (ss 85 C) | 0.893 (ff 85 C) | 0.579 | `signoff run build/study/stage/extracted/t4.5_p14.5_q10.5/stage_t4.5_p14.5_q10.5.toml --only drc,lvs,pex,spec -v -j 6` |

Attempt 3 meets settling at 8 MHz but still misses the swing at ff and 85 C and takes 17 % more area than the stage's 4,200 um2, because its wider control capacitors no longer fit the row beside each other. For the junction we also tried MXNA at 1 um (0.345 to 0.348 V at tt and 8 MHz on the schematic), MQA at L = 1 um (0.345 to 0.338 V) and the timing itself on the schematic at tt and 27 C, 8 MHz, in probes that are not committed. CW1 lagging CP1's fall by a full ramp gave 0.269 V there but leaves GA at |Vtp| above HA, which R27 found to be 0.34 V at ss and -20 C. CW1 leading by half a ramp gave 0.489 V with reset 0.42/0.35, and 0.283 V at ss and -20 C with reset 0.42/1, but the reset then fights CW1 and the swing falls to 0.837 of VB.

We take the chosen sizes, which meet the area row, and leave the three missed rows on the pending list with these figures. Meeting all of them needs a change to the plan: an upper end of the band near 7 MHz, or a larger stage, for settling and swing, and CW1 leading CP1's fall with a reset that is off while CW1 rises for the junction.

## Five stages

`chain.py` runs five schematic stages from 0 V on the same ideal lines, the last stage's H and X inputs following the control lines from VOUT, with 20 pF and 1 uA on VOUT and no well diodes. The run below took 13.0 CPU minutes (3 min 23 s on 6 cores).

| sizes | PVT | f | VOUT at 20 us | 50 us | 100 us | 150 us | t90 (us) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| chosen | ss -20 C | 2 MHz | 1.728 | 2.195 | 2.255 | 2.256 | 31.3 |
| chosen | ss -20 C | 8 MHz | 2.578 | 2.587 | 2.587 | 2.587 | 8.0 |
| chosen | ss 85 C | 2 MHz | 1.727 | 2.193 | 2.253 | 2.255 | 31.3 |
| chosen | ss 85 C | 8 MHz | 2.573 | 2.584 | 2.584 | 2.584 | 8.2 |
| plan | ss -20 C | 2 MHz | 1.744 | 2.198 | 2.252 | 2.254 | 30.6 |
| plan | ss -20 C | 8 MHz | 2.401 | 2.496 | 2.497 | 2.497 | 13.9 |
| plan | ss 85 C | 2 MHz | 1.743 | 2.197 | 2.251 | 2.253 | 30.6 |
| plan | ss 85 C | 8 MHz | 2.325 | 2.464 | 2.466 | 2.466 | 15.9 |

VOUT changed by 0.01 % or less over the last 20 us of every run. The pump's share of rise_90 is 31.3 us at 2 MHz against the 35 us it may take, and 8.2 us at 8 MHz. Both ends keep vout_1ua's margin (2.25 V and 2.58 V against 1.6 V).

## Earlier form, side by side

The first stage followed the paper's Fig. 5 on complementary 0.9 V clocks at 2.5 MHz with 10 ns edges, eight transistors and no control nodes. Its figures below come from the extracted runs of the earlier study (2026-12-24, before this change).

| | earlier form | present form |
| --- | --- | --- |
| devices | 8 transistors, CA and CB | 12 transistors, CA, CB, CPA, CPB, CQA, CQB |
| input pair | 0.42/1.4 | 3.5/0.35 |
| transfer switches | 0.42/4.4 | 3.5/0.35 |
| auxiliary devices | 0.42/0.35 | 0.42/0.35 |
| clamps, resets | none | 0.42/0.35, 0.42/1 |
| control capacitors | none | 12 um (CP), 9 um (CQ) |
| area | 4,049 um2 | 4,085 um2 |
| gain at 1 uA | 0.527 to 0.711 V (2.5 MHz, 0.9 V clocks) | 0.333 to 0.356 V (2 MHz), 0.412 to 0.418 V (8 MHz) |
| rout | 203 to 926 kohm | 84 to 107 kohm (2 MHz), 22 to 27 kohm (8 MHz) |
| Cs/C | 0.0150 to 0.0189 | 0.0209 to 0.0225 |
| reverse charge a cycle | 0.0150 to 0.0382 pC | 0.0073 to 0.0090 pC |
| worst junction | 0.329 V (A to OUT, ss 85 C) | 0.554 V (GA to HA, ss -20 C, 8 MHz) |
| five stages, t90 at ss -20 C | 100 to 200 us | 31.3 us (2 MHz), 8.0 us (8 MHz) |

The earlier form met its reverse-charge row only with switches of several hundred kohm, because its switches changed state at the crossing of the clock edges. With overlapping pump lines and nested control pulses no switch conducts while its node moves, so the switches could grow to 3.5 um at L = 0.35 um, the stage output resistance fell to the ideal 1/(2·(C + Cs)·f), and the reverse charge fell by two to four times at the same time.

## Not run

- Real line drivers, whose edges and levels differ from the ideal lines.
- Corners sf and fs, and mismatch.
- The chain on extracted stages, and the chain with the well diodes.
