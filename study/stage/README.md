# Stage sizing

We sized the four device pairs of `sculpt_stage` (input pair MNA and MNB, transfer switches MSA and MSB, auxiliary inverters MXNA, MXPA and MXNB, MXPB) against the three project rows of the stage bench. The pump capacitor stays at two units of 24.84 um a node. Every figure below but those of the five-stage chain comes from the stage bench itself (`sculpt.benches.stage`).

| row | figure | bound |
| --- | --- | --- |
| stage_gain | gain_v, OUT - IN at 1 uA | at least 0.5 V |
| stage_cs_ratio | cs_ratio, Cs/C of node A | at most 0.04 |
| stage_reverse_charge | reverse_pc, backward charge a cycle | at most 0.04 pC |
| stage_junction | junction_v, largest forward bias of a junction | at most 0.3 V |

## Method

`sweep.py` writes each variant's schematic with `xschem/stage.py`, netlists it with xschem the way the Makefile does, and runs the bench at ss -20 C, tt 27 C and ff 85 C with VDD = 0.45 V. The model header is the kit's section for the process with the passive corner of the sign-off configuration swapped in (high R and C at ss, low at ff), and it gives the same figures as `signoff sim --schematic` to the digits printed here. With `--nine` it runs every process at -20, 27 and 85 C. With `--layout` it draws each variant with the stage's layout generator and writes a copy of `signoff/pump5.toml` that points at that layout and schematic, so that `signoff sim` runs the bench on the extracted netlist. Work files go to `build/study/stage/`.

    python3 study/stage/sweep.py                                # every variant, 3 PVT points
    python3 study/stage/sweep.py --nine start t5_i1.4 t4.4_i1.4  # 9 PVT points
    python3 study/stage/sweep.py --layout t5_i1.4 t4_i1.4 t4.4_i1.4 t4.6_i1.2 t5_i1
    signoff sim build/study/stage/VARIANT/pump5.toml stage -j 2 --out build/study/stage/VARIANT/extracted
    python3 study/stage/chain.py start t5_i1.4 t4.4_i1.4         # five stages from 0 V at ss

The bench holds OUT at a few levels from ideal sources with a second stage above the device under test, measures the mean current over whole cycles once it stops drifting, and interpolates to 1 uA at the highest crossing. rout_kohm is the slope of OUT - IN against the current there. reverse_pc is the negative part of the current through each transfer switch and each input switch, integrated over whole cycles, so it holds the edge charge and any leakage backwards.

## Reverse charge

With complementary clocks each transfer switch is still on when its own node starts to fall, because MXNA pulls GA down only once B has risen a threshold above A, near the clock crossing. The charge that flows back in that time is roughly Vphi·t_edge/(8·Ron) for each switch and edge, and the input pair does the same on the other edge. The bench's 10 ns edges and 0.9 V clock need Ron above about 110 kohm for 0.04 pC over the four switches, which makes Ron·C larger than the 200 ns half period. Sizing can only move along this trade.

The sweep bears this out. Narrowing the transfer switch to 0.42 um and then lengthening it lowers reverse_pc steadily, and once it is long most of what is left flows back through the input pair (transfer_0.42_l5 against t5_i1.4). The auxiliary inverter matters less, because the gate is driven from the next stage's node, which falls together with A. A weaker MXPA (L = 1 um) takes up to 18 % off at ff and 85 C from the starting sizes, and nothing on top of t5_i1.4.

## Schematic results

Variants change the starting sizes (every switch W = 1 um and L = 0.35 um, auxiliary devices 0.42/0.35). Sizes are W/L in um, all with nf = 1, and the names tN_iM give the transfer and input lengths of the 0.42 um devices. The run took 747 CPU seconds (381 s on 2 cores).

| variant | changes | PVT | gain_v | rout_kohm | cs_ratio | reverse_pc |
| --- | --- | --- | --- | --- | --- | --- |
| start | none | ss -20 C | 0.777 | 50 | 0.0026 | 0.385 |
| start | none | tt 27 C | 0.753 | 55 | 0.0030 | 0.497 |
| start | none | ff 85 C | 0.728 | 60 | 0.0031 | 0.643 |
| transfer_0.42 | transfer 0.42/0.35 | ss -20 C | 0.801 | 63 | 0.0024 | 0.208 |
| transfer_0.42 | transfer 0.42/0.35 | tt 27 C | 0.782 | 65 | 0.0027 | 0.301 |
| transfer_0.42 | transfer 0.42/0.35 | ff 85 C | 0.760 | 70 | 0.0029 | 0.438 |
| transfer_2 | transfer 2/0.35 | ss -20 C | 0.733 | 41 | 0.0032 | 0.635 |
| transfer_2 | transfer 2/0.35 | tt 27 C | 0.706 | 45 | 0.0034 | 0.741 |
| transfer_2 | transfer 2/0.35 | ff 85 C | 0.678 | 50 | 0.0036 | 0.873 |
| transfer_0.42_l1.4 | transfer 0.42/1.4 | ss -20 C | 0.791 | 95 | 0.0027 | 0.098 |
| transfer_0.42_l1.4 | transfer 0.42/1.4 | tt 27 C | 0.782 | 93 | 0.0029 | 0.141 |
| transfer_0.42_l1.4 | transfer 0.42/1.4 | ff 85 C | 0.768 | 96 | 0.0031 | 0.215 |
| transfer_0.42_l2.8 | transfer 0.42/2.8 | ss -20 C | 0.754 | 156 | 0.0029 | 0.060 |
| transfer_0.42_l2.8 | transfer 0.42/2.8 | tt 27 C | 0.748 | 145 | 0.0034 | 0.092 |
| transfer_0.42_l2.8 | transfer 0.42/2.8 | ff 85 C | 0.738 | 143 | 0.0034 | 0.141 |
| transfer_0.42_l5 | transfer 0.42/5 | ss -20 C | 0.671 | 316 | 0.0036 | 0.047 |
| transfer_0.42_l5 | transfer 0.42/5 | tt 27 C | 0.677 | 274 | 0.0037 | 0.073 |
| transfer_0.42_l5 | transfer 0.42/5 | ff 85 C | 0.670 | 252 | 0.0044 | 0.106 |
| transfer_0.42_l8 | transfer 0.42/8 | ss -20 C | 0.451 | 1058 | 0.0043 | 0.045 |
| transfer_0.42_l8 | transfer 0.42/8 | tt 27 C | 0.530 | 699 | 0.0048 | 0.070 |
| transfer_0.42_l8 | transfer 0.42/8 | ff 85 C | 0.548 | 525 | 0.0047 | 0.098 |
| input_0.42 | input 0.42/0.35 | ss -20 C | 0.777 | 53 | 0.0019 | 0.367 |
| input_0.42 | input 0.42/0.35 | tt 27 C | 0.754 | 56 | 0.0022 | 0.474 |
| input_0.42 | input 0.42/0.35 | ff 85 C | 0.730 | 61 | 0.0023 | 0.592 |
| input_2 | input 2/0.35 | ss -20 C | 0.774 | 49 | 0.0039 | 0.419 |
| input_2 | input 2/0.35 | tt 27 C | 0.750 | 53 | 0.0044 | 0.543 |
| input_2 | input 2/0.35 | ff 85 C | 0.722 | 57 | 0.0045 | 0.708 |
| input_0.42_l1.4 | input 0.42/1.4 | ss -20 C | 0.760 | 74 | 0.0029 | 0.319 |
| input_0.42_l1.4 | input 0.42/1.4 | tt 27 C | 0.740 | 74 | 0.0032 | 0.423 |
| input_0.42_l1.4 | input 0.42/1.4 | ff 85 C | 0.722 | 77 | 0.0036 | 0.525 |
| aux_n1 | aux_n 1/0.35 | ss -20 C | 0.775 | 51 | 0.0039 | 0.383 |
| aux_n1 | aux_n 1/0.35 | tt 27 C | 0.752 | 55 | 0.0042 | 0.489 |
| aux_n1 | aux_n 1/0.35 | ff 85 C | 0.727 | 60 | 0.0047 | 0.632 |
| aux_p1 | aux_p 1/0.35 | ss -20 C | 0.777 | 50 | 0.0031 | 0.394 |
| aux_p1 | aux_p 1/0.35 | tt 27 C | 0.753 | 55 | 0.0034 | 0.510 |
| aux_p1 | aux_p 1/0.35 | ff 85 C | 0.726 | 58 | 0.0037 | 0.666 |
| aux_p_l1 | aux_p 0.42/1 | ss -20 C | 0.768 | 49 | 0.0031 | 0.379 |
| aux_p_l1 | aux_p 0.42/1 | tt 27 C | 0.745 | 53 | 0.0034 | 0.458 |
| aux_p_l1 | aux_p 0.42/1 | ff 85 C | 0.719 | 60 | 0.0037 | 0.533 |
| aux_n1_p_l1 | aux_n 1/0.35, aux_p 0.42/1 | ss -20 C | 0.765 | 49 | 0.0043 | 0.384 |
| aux_n1_p_l1 | aux_n 1/0.35, aux_p 0.42/1 | tt 27 C | 0.743 | 54 | 0.0048 | 0.454 |
| aux_n1_p_l1 | aux_n 1/0.35, aux_p 0.42/1 | ff 85 C | 0.718 | 60 | 0.0051 | 0.524 |
| t3_i1.4 | transfer 0.42/3, input 0.42/1.4 | ss -20 C | 0.727 | 215 | 0.0031 | 0.024 |
| t3_i1.4 | transfer 0.42/3, input 0.42/1.4 | tt 27 C | 0.732 | 184 | 0.0035 | 0.038 |
| t3_i1.4 | transfer 0.42/3, input 0.42/1.4 | ff 85 C | 0.730 | 176 | 0.0039 | 0.054 |
| t4_i1.4 | transfer 0.42/4, input 0.42/1.4 | ss -20 C | 0.686 | 318 | 0.0033 | 0.017 |
| t4_i1.4 | transfer 0.42/4, input 0.42/1.4 | tt 27 C | 0.699 | 250 | 0.0037 | 0.027 |
| t4_i1.4 | transfer 0.42/4, input 0.42/1.4 | ff 85 C | 0.699 | 227 | 0.0042 | 0.040 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ss -20 C | 0.667 | 383 | 0.0034 | 0.016 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | tt 27 C | 0.685 | 283 | 0.0038 | 0.025 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ff 85 C | 0.687 | 250 | 0.0043 | 0.036 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ss -20 C | 0.634 | 508 | 0.0038 | 0.015 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | tt 27 C | 0.662 | 317 | 0.0039 | 0.023 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ff 85 C | 0.666 | 288 | 0.0048 | 0.033 |
| t6_i1.4 | transfer 0.42/6, input 0.42/1.4 | ss -20 C | 0.557 | 1027 | 0.0037 | 0.013 |
| t6_i1.4 | transfer 0.42/6, input 0.42/1.4 | tt 27 C | 0.618 | 462 | 0.0041 | 0.021 |
| t6_i1.4 | transfer 0.42/6, input 0.42/1.4 | ff 85 C | 0.629 | 361 | 0.0047 | 0.030 |
| t4.6_i1.2 | transfer 0.42/4.6, input 0.42/1.2 | ss -20 C | 0.667 | 367 | 0.0035 | 0.018 |
| t4.6_i1.2 | transfer 0.42/4.6, input 0.42/1.2 | tt 27 C | 0.684 | 282 | 0.0036 | 0.027 |
| t4.6_i1.2 | transfer 0.42/4.6, input 0.42/1.2 | ff 85 C | 0.684 | 252 | 0.0039 | 0.039 |
| t5_i1 | transfer 0.42/5, input 0.42/1 | ss -20 C | 0.657 | 389 | 0.0035 | 0.019 |
| t5_i1 | transfer 0.42/5, input 0.42/1 | tt 27 C | 0.674 | 300 | 0.0035 | 0.029 |
| t5_i1 | transfer 0.42/5, input 0.42/1 | ff 85 C | 0.675 | 267 | 0.0042 | 0.041 |
| t5_i1.7 | transfer 0.42/5, input 0.42/1.7 | ss -20 C | 0.609 | 689 | 0.0041 | 0.012 |
| t5_i1.7 | transfer 0.42/5, input 0.42/1.7 | tt 27 C | 0.650 | 355 | 0.0042 | 0.020 |
| t5_i1.7 | transfer 0.42/5, input 0.42/1.7 | ff 85 C | 0.658 | 309 | 0.0052 | 0.028 |
| t5_i2 | transfer 0.42/5, input 0.42/2 | ss -20 C | 0.554 | 1883 | 0.0043 | 0.009 |
| t5_i2 | transfer 0.42/5, input 0.42/2 | tt 27 C | 0.636 | 408 | 0.0045 | 0.017 |
| t5_i2 | transfer 0.42/5, input 0.42/2 | ff 85 C | 0.648 | 336 | 0.0053 | 0.025 |
| t5_i1.4_aux_n1 | transfer 0.42/5, input 0.42/1.4, aux_n 1/0.35 | ss -20 C | 0.630 | 526 | 0.0047 | 0.014 |
| t5_i1.4_aux_n1 | transfer 0.42/5, input 0.42/1.4, aux_n 1/0.35 | tt 27 C | 0.660 | 322 | 0.0052 | 0.023 |
| t5_i1.4_aux_n1 | transfer 0.42/5, input 0.42/1.4, aux_n 1/0.35 | ff 85 C | 0.664 | 291 | 0.0058 | 0.032 |
| t5_i1.4_aux_p1 | transfer 0.42/5, input 0.42/1.4, aux_p 1/0.35 | ss -20 C | 0.631 | 522 | 0.0043 | 0.014 |
| t5_i1.4_aux_p1 | transfer 0.42/5, input 0.42/1.4, aux_p 1/0.35 | tt 27 C | 0.660 | 321 | 0.0044 | 0.023 |
| t5_i1.4_aux_p1 | transfer 0.42/5, input 0.42/1.4, aux_p 1/0.35 | ff 85 C | 0.664 | 290 | 0.0050 | 0.033 |
| t5_i1.4_aux_p_l1 | transfer 0.42/5, input 0.42/1.4, aux_p 0.42/1 | ss -20 C | 0.629 | 528 | 0.0040 | 0.016 |
| t5_i1.4_aux_p_l1 | transfer 0.42/5, input 0.42/1.4, aux_p 0.42/1 | tt 27 C | 0.659 | 324 | 0.0048 | 0.025 |
| t5_i1.4_aux_p_l1 | transfer 0.42/5, input 0.42/1.4, aux_p 0.42/1 | ff 85 C | 0.663 | 291 | 0.0054 | 0.033 |

No variant with the input pair at its starting size meets the reverse-charge row. The closest, transfer_0.42_l8, stays at 0.045 to 0.098 pC and loses the gain at ss. At the nine points (269 CPU seconds) the schematic gives the following for the two leading candidates.

| variant | changes | PVT | gain_v | rout_kohm | cs_ratio | reverse_pc |
| --- | --- | --- | --- | --- | --- | --- |
| start | none | ss -20 C | 0.777 | 50 | 0.0026 | 0.385 |
| start | none | ss 27 C | 0.775 | 51 | 0.0027 | 0.419 |
| start | none | ss 85 C | 0.774 | 52 | 0.0027 | 0.456 |
| start | none | tt -20 C | 0.755 | 53 | 0.0029 | 0.460 |
| start | none | tt 27 C | 0.753 | 55 | 0.0030 | 0.497 |
| start | none | tt 85 C | 0.752 | 55 | 0.0029 | 0.539 |
| start | none | ff -20 C | 0.729 | 56 | 0.0032 | 0.530 |
| start | none | ff 27 C | 0.728 | 58 | 0.0032 | 0.574 |
| start | none | ff 85 C | 0.728 | 60 | 0.0031 | 0.643 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ss -20 C | 0.634 | 508 | 0.0038 | 0.015 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ss 27 C | 0.586 | 632 | 0.0035 | 0.014 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ss 85 C | 0.528 | 824 | 0.0038 | 0.014 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | tt -20 C | 0.694 | 286 | 0.0043 | 0.024 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | tt 27 C | 0.662 | 317 | 0.0039 | 0.023 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | tt 85 C | 0.624 | 395 | 0.0043 | 0.022 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ff -20 C | 0.718 | 213 | 0.0042 | 0.036 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ff 27 C | 0.695 | 246 | 0.0044 | 0.034 |
| t5_i1.4 | transfer 0.42/5, input 0.42/1.4 | ff 85 C | 0.666 | 288 | 0.0048 | 0.033 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ss -20 C | 0.667 | 383 | 0.0034 | 0.016 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ss 27 C | 0.628 | 452 | 0.0034 | 0.015 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ss 85 C | 0.581 | 582 | 0.0037 | 0.015 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | tt -20 C | 0.712 | 236 | 0.0041 | 0.027 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | tt 27 C | 0.685 | 283 | 0.0038 | 0.025 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | tt 85 C | 0.652 | 331 | 0.0041 | 0.024 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ff -20 C | 0.731 | 185 | 0.0045 | 0.041 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ff 27 C | 0.711 | 213 | 0.0042 | 0.038 |
| t4.4_i1.4 | transfer 0.42/4.4, input 0.42/1.4 | ff 85 C | 0.687 | 250 | 0.0043 | 0.036 |

On the schematic t5_i1.4 meets every row, with 28 mV of gain to spare at ss and 85 C and 4 fC of reverse charge at ff and -20 C. t4.4_i1.4 misses the reverse-charge row at ff and -20 C by 0.5 fC (0.0405 pC).

## Extracted results

The sign-off judges the extracted netlist, so we drew five candidates with `--layout` and ran the bench through `signoff sim` at the nine points (50 to 67 s on 2 cores each). The layout adds about 35 fF to node A (cs_ratio 0.015 to 0.019) and 0.11 pF between A and CK1, and at ss the stage's current is so flat against its gain that this costs up to 90 mV. The reverse charge falls by 5 to 7 %.

| variant | worst gain_v | worst cs_ratio | worst reverse_pc |
| --- | --- | --- | --- |
| t5_i1.4 | 0.441 V at ss 85 C, missed | 0.0194 | 0.0342 pC |
| t4_i1.4 | 0.569 V at ss 85 C | 0.0187 | 0.0419 pC at ff -20 C, missed |
| t4.4_i1.4 | 0.527 V at ss 85 C | 0.0189 | 0.0382 pC at ff -20 C |
| t4.6_i1.2 | 0.537 V at ss 85 C | 0.0188 | 0.0393 pC at ff -20 C |
| t5_i1 | 0.524 V at ss 85 C | 0.0189 | 0.03999 pC at ff -20 C |

## Choice

We took t4.4_i1.4, transfer 0.42/4.4 and input 0.42/1.4 with the auxiliary devices left at 0.42/0.35, and wrote it into SIZES. On the extracted netlist it meets all three rows at the nine points with the most even margins of the candidates, 27 mV of gain at ss and 85 C and 1.8 fC of reverse charge at ff and -20 C. Both margins are a few percent, so any change to the layout's wiring on A, B, GA or GB needs the bench run again.

| PVT | gain_v | rout_kohm | c_pf | cs_ratio | reverse_pc |
| --- | --- | --- | --- | --- | --- |
| ss -20 C | 0.621 | 607 | 2.92 | 0.0151 | 0.0186 |
| ss 27 C | 0.577 | 790 | 2.92 | 0.0150 | 0.0165 |
| ss 85 C | 0.527 | 926 | 2.92 | 0.0150 | 0.0150 |
| tt -20 C | 0.686 | 268 | 2.61 | 0.0168 | 0.0288 |
| tt 27 C | 0.658 | 312 | 2.61 | 0.0165 | 0.0261 |
| tt 85 C | 0.624 | 383 | 2.61 | 0.0168 | 0.0242 |
| ff -20 C | 0.711 | 203 | 2.32 | 0.0185 | 0.0382 |
| ff 27 C | 0.690 | 237 | 2.32 | 0.0186 | 0.0354 |
| ff 85 C | 0.665 | 273 | 2.32 | 0.0189 | 0.0335 |

## Cost in output resistance

The price of meeting the reverse-charge row is the stage's output resistance, 200 to 930 kohm extracted against 50 to 60 kohm at the starting sizes and 80 kohm for an ideal stage (1/(2·f·C)). `chain.py` shows what that does to the block, with five schematic stages from 0 V, ideal clocks and the last stage's high rails on VOUT + CK in place of the extra circuit (273 CPU seconds).

| sizes | PVT | VOUT at 20 us | 50 us | 100 us | 200 us |
| --- | --- | --- | --- | --- | --- |
| start | ss -20 C | 2.45 V | 4.24 V | 4.33 V | 4.33 V |
| start | ss 85 C | 2.91 V | 4.27 V | 4.32 V | 4.32 V |
| t5_i1.4 | ss -20 C | 1.03 V | 1.82 V | 2.65 V | 3.47 V |
| t5_i1.4 | ss 85 C | 1.20 V | 1.97 V | 2.52 V | 3.00 V |
| t4.4_i1.4 | ss -20 C | 1.10 V | 1.98 V | 2.90 V | 3.71 V |
| t4.4_i1.4 | ss 85 C | 1.24 V | 2.07 V | 2.70 V | 3.26 V |

With the starting sizes the chain settles within 50 us. With the chosen sizes it is still rising at 200 us and reaches 90 % of its settled value (about 0.45 V plus five gains) between 100 and 200 us, so rise_90 (50 us) would fail at ss by a factor of about 3 even before the booster's droop. vout_1ua keeps its margin. The stage rows and rise_90 cannot both be met by sizing at these clock edges. What moves the trade is the edge, not the devices, because the reverse charge scales with t_edge and the transfer time does not.

## Junctions

junction_v is the largest forward bias over the last four settled cycles of every junction between two nodes of the stage, interpolated to 1 uA like the gain. The junctions are pockets A and B to the deep n-well at OUT (and the sources of MSA and MSB), pocket IN to the deep n-well, the drains of MNA and MNB in pocket IN, the drains of MXNA and MXNB in their pockets, and the drains of MXPA and MXPB in their n-wells. GA and GB are read through two extra ports of the bench's probed copy of the stage, and the bench's log names the junction that sets the figure.

We ran `signoff sim signoff/pump5.toml stage -j 2` on the extracted chosen sizes (53 s on 2 cores, 94 CPU seconds), and for comparison `signoff sim` on the extracted starting sizes and t4_i1.4, each drawn with `python3 study/stage/sweep.py --layout` (43 s and 48 s). The chosen sizes miss stage_junction at ss and 85 C by 29 mV. Their worst junction is A or B to OUT at every point. A pumped node peaks 0.86 to 0.88 V above IN at the start of its transfer phase, so its pocket rises above the deep n-well by that peak less the gain, and the row needs a gain of about 0.56 V at ss and 85 C where the chosen sizes give 0.527 V. t4_i1.4 meets the junction row with 0.287 V at ss and 85 C, but misses stage_reverse_charge at ff and -20 C, so neither meets all four rows. The other three drawn candidates give less gain at ss and 85 C (0.441 to 0.537 V) and were not rerun. With the starting sizes the worst junction at ss and -20 C and 27 C is the drain of MXPB (GB to HB), at up to 0.226 V, and it reaches 0.243 V at ss and -20 C with t4_i1.4.

| sizes | PVT | gain_v | reverse_pc | junction_v | worst junction |
| --- | --- | --- | --- | --- | --- |
| chosen (t4.4_i1.4) | ss -20 C | 0.621 | 0.0186 | 0.248 | V(A) - V(OUT) |
| chosen (t4.4_i1.4) | ss 27 C | 0.577 | 0.0165 | 0.285 | V(A) - V(OUT) |
| chosen (t4.4_i1.4) | ss 85 C | 0.527 | 0.0150 | 0.329, missed | V(A) - V(OUT) |
| chosen (t4.4_i1.4) | tt -20 C | 0.686 | 0.0288 | 0.187 | V(B) - V(OUT) |
| chosen (t4.4_i1.4) | tt 27 C | 0.658 | 0.0261 | 0.211 | V(A) - V(OUT) |
| chosen (t4.4_i1.4) | tt 85 C | 0.624 | 0.0242 | 0.240 | V(A) - V(OUT) |
| chosen (t4.4_i1.4) | ff -20 C | 0.711 | 0.0382 | 0.165 | V(B) - V(OUT) |
| chosen (t4.4_i1.4) | ff 27 C | 0.690 | 0.0354 | 0.183 | V(B) - V(OUT) |
| chosen (t4.4_i1.4) | ff 85 C | 0.665 | 0.0335 | 0.206 | V(B) - V(OUT) |
| t4_i1.4 | ss -20 C | 0.648 | 0.0214 | 0.243 | V(GB) - V(HB) |
| t4_i1.4 | ss 85 C | 0.569 | 0.0166 | 0.287 | V(A) - V(OUT) |
| t4_i1.4 | ff -20 C | 0.721 | 0.0419, missed | 0.156 | V(B) - V(OUT) |
| start | ss -20 C | 0.735 | 0.530 | 0.226 | V(GB) - V(HB) |
| start | ss 27 C | 0.745 | 0.491 | 0.166 | V(GB) - V(HB) |
| start | ss 85 C | 0.750 | 0.478 | 0.136 | V(A) - V(OUT) |
| start | tt -20 C | 0.725 | 0.509 | 0.154 | V(B) - V(OUT) |
| start | tt 27 C | 0.730 | 0.507 | 0.153 | V(A) - V(OUT) |
| start | tt 85 C | 0.733 | 0.520 | 0.153 | V(A) - V(OUT) |
| start | ff -20 C | 0.706 | 0.528 | 0.169 | V(B) - V(OUT) |
| start | ff 27 C | 0.709 | 0.550 | 0.170 | V(A) - V(OUT) |
| start | ff 85 C | 0.711 | 0.605 | 0.174 | V(A) - V(OUT) |

## Not run

- The real booster clock, whose edges and amplitude differ from the ideal 0 to 0.9 V clock with 10 ns edges.
- Corners sf and fs, and mismatch.
- The chain on extracted stages.
- The pocket to deep n-well diodes. Magic extracts neither them nor the deep n-well to substrate diode (case S3 of the design review), so a pocket biased past the row is neither clamped nor loaded by its diode in these runs, and the bench reports the voltage, not the current.
