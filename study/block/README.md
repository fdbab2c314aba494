# Block study

We ran the whole block on its schematics, from VIN to VOUT, to size the line drivers and to close the efficiency budget with measured numbers. The block is the two-mode oscillator (`xschem/sculpt_ring_osc.sch`), the line drivers (`xschem/sculpt_drivers.sch`), five stages (`xschem/sculpt_stage.sch`) and the output stage's extra circuit (`xschem/sculpt_output_stage.sch`), each netlisted by xschem. The drivers and the extra circuit are described in `doc/drivers.rst`, the oscillator in `doc/clock.rst` and the stage in `doc/stage.rst`.

## Method

`block.py` joins the four netlists in one deck. Stage k takes its H and X inputs from the control nodes of stage k + 1, and stage 5 from the extra circuit. The oscillator's six outputs drive the drivers' inputs, and its DET opens the drivers' rail. The output carries 20 pF and the load.

The schematic's MIM model has no bottom plate, so each line carries the capacitance to VSS that Magic's extraction gives one `sculpt_stage` (signoff run on pump5 at commit 702c324), times five: 143 fF on each pump line and 11 to 40 fF on the control lines. The extracted Cs of the pumped nodes and the well diodes of the stage bench are not added, so the pump's own loss is that of the schematic stage with its line plates.

Two clocks are run.

| clock | oscillator | VB |
| --- | --- | --- |
| stand-in | ideal phases at VB, 2.5 MHz, with the stage bench's 2 MHz timing (10 ns edges, 20 ns overlap, 10 ns margins), DET tied to VB | ideal source: 0.80 V, 0.78 V at ss and -20 C |
| running | `sculpt_ring_osc`: start ring, start and run doublers, detector, run ring and phase generator | made by the oscillator's doublers |

The oscillator's and the drivers' parts draw VIN, VB and the drivers' rail through 0 V sources of their own (`sculpt.benches.clock.split_supplies`). The efficiency runs start at a settled state: every stage output in equal steps up to an estimated VOUT and every pumped and control node at its stage's input. With the running clock the load turns on with RUN, so the output does not drain while the oscillator starts. Each run lasts 30 us. If the output capacitor still takes more than 2 % of the load current over the last 4 us, the run is repeated from the stage outputs it ended with, up to the count given. The start-up runs begin at 0 V with VIN ramping to 0.45 V in 1 us and 1 uA drawn from the start.

    python3 study/block/block.py --mode standin --points tt27 --loads 1e-6 --stop 30e-6 --vb 0.8 --preset 2.29 --passes 3 --tag _final
    python3 study/block/block.py --mode running --points tt27 --loads 1e-6 --stop 30e-6 --preset 2.45 --passes 2 --tag _final
    python3 study/block/block.py --mode standin --points ss-20 --loads 1e-6 --stop 130e-6 --vb 0.78 --tag _final
    python3 study/block/block.py --mode running --points ss-20 --loads 1e-6 --stop 130e-6 --tag _final
    python3 study/block/block.py --report _final

Work files go to `build/study/block/`. The measurements are in `sculpt.benches.block`.

| figure | how it is taken |
| --- | --- |
| efficiency | VOUT times the load over the input power, over the last 4 us. The input is VIN times the VIN source's current, and with the stand-in also the ideal VB source's charge at 2·VIN a coulomb |
| by charge | output energy over VIN times the VIN source's charge in the same window, a second computation of the running clock's efficiency |
| losses | each part's mean current at its cost from VIN: VIN parts at VIN, VB parts at 2·VIN a coulomb (an ideal doubler). The VB doubler's own loss is its VIN power less 2·VIN times the VB it delivers. The remainder is the input power less the output and every item |
| pull-up leakage, pull-up drop | the pull-ups' current while their line is below 10 % of VIN, and their current times VIN less the line while it is above |
| MIM bottom plates | each line's plate capacitance times its measured swing and the clock, at its rail's cost. A plate current would count the charge a dip lends the pump and takes back |
| clock | frequency of CP1 over the last four cycles (a pump line dips under heavy load) |
| line levels and edges | over the last four whole cycles: high and low plateaus, the deepest dip on a high plateau and the highest bounce on a low one, the slowest 10 to 90 % rise and fall of the rail (VIN or VB) |
| timing rules | the oscillator's rules (`sculpt.benches.clock.rule_margins`) on the lines as shares of their rails, over the last 4 us and four cycles before, with dips and bounces that turn back flattened so that only whole transitions are judged |
| start-up | VOUT averaged over 0.4 us before 20, 50 and 100 us and at the end, its change over the last 0.4 us, and t90, the first time VOUT passes 90 % of its final value |

## Runs

Every figure below comes from the runs tagged `_v2` on 2026-12-24, on the netlists of the schematics as committed with this study. The tt points at 3 and 3.5 uA were added to the sweep once 2 and 4 uA had run. The tt point at 3 uA with the running clock and the stand-in's tt point at 1 uA were run again with ngspice's own measures of the window, which give the column "by charge". The other points show the efficiency from the written waves only.

    python3 study/block/block.py --mode running --points tt27 --loads 3e-6 --stop 30e-6 --preset 2.0 --passes 2 --tag _v2
    python3 study/block/block.py --report _v2

Each running-clock point took 16 to 21 minutes of wall time and the start-up at ss and -20 C 45 minutes, with up to thirteen runs sharing the machine's 8 cores. A stand-in point took 1 to 2 minutes, its start-up 7 minutes.

## Efficiency at tt

| clock | load (uA) | VOUT (V) | VB (V) | clock (MHz) | in (uW) | out (uW) | efficiency (%) | by charge (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| stand-in | 0.5 | 2.485 | 0.800 | 2.50 | 2.90 | 1.24 | 42.9 | |
| stand-in | 1 | 2.284 | 0.800 | 2.50 | 4.23 | 2.28 | 54.0 | 54.10 |
| stand-in | 2 | 1.883 | 0.800 | 2.50 | 6.90 | 3.77 | 54.6 | |
| stand-in | 4 | 1.081 | 0.800 | 2.50 | 12.26 | 4.32 | 35.3 | |
| running | 0.5 | 2.574 | 0.828 | 5.04 | 6.52 | 1.29 | 19.7 | |
| running | 1 | 2.462 | 0.828 | 5.04 | 7.86 | 2.46 | 31.3 | |
| running | 2 | 2.239 | 0.828 | 5.04 | 10.56 | 4.48 | 42.4 | |
| running | 3 | 2.017 | 0.828 | 5.04 | 13.26 | 6.05 | 45.6 | 45.64 |
| running | 3.5 | 1.906 | 0.828 | 5.04 | 14.62 | 6.67 | 45.6 | |
| running | 4 | 1.793 | 0.828 | 5.04 | 15.99 | 7.17 | 44.9 | |
| running | 5 | 1.568 | 0.828 | 5.04 | 18.71 | 7.84 | 41.9 | |
| running | 6 | 1.342 | 0.828 | 5.04 | 21.41 | 8.05 | 37.6 | |

The input counts every source. With the stand-in it is VIN's power and the ideal VB source's charge at 2·VIN a coulomb, with no cost for the oscillator. With the running clock it is VIN's power alone, the oscillator, its doublers and the drivers included. The running clock peaks at 45.6 % at 3 and 3.5 uA, 0.6 points above the efficiency row, on a 5.04 MHz clock with VB at 0.828 V. The stand-in peaks at 54.6 % at 2 uA, because it leaves out the run ring, the phase generator and the doubler's own loss and runs at half the clock. At the peak ngspice's own measure of the window gives 45.64 % against 45.61 % from the written waves, and 54.10 % against 54.04 % for the stand-in at 1 uA.

## Losses at tt

| loss (uW) | stand-in, 1 uA | stand-in, 2 uA | running, 1 uA | running, 3 uA | plan's budget at tt (uW) |
| --- | --- | --- | --- | --- | --- |
| pump | 0.242 | 1.139 | 0.048 | 1.413 | 86.7 % at 0.5 uA, 82.1 % at 1 uA, 68.6 % at 2 uA on ideal lines at 2.5 MHz |
| pull-up drop | 0.184 | 0.512 | 0.206 | 0.728 |  |
| pull-up leakage | 0.398 | 0.370 | 0.310 | 0.252 |  |
| pull-up gate restore | 0.000 | 0.000 | -0.000 | 0.000 | in the kicks' line |
| pull-up kicks | 0.146 | 0.146 | 0.321 | 0.319 | 0.41 with the gate precharge (probe) |
| pull-downs | 0.153 | 0.153 | 0.329 | 0.329 | 0.05 (probe) |
| control lines | 0.492 | 0.487 | 1.099 | 1.091 | 0.34 (probe) |
| driver rail header | -0.005 | -0.005 | 0.001 | 0.002 |  |
| MIM bottom plates | 0.331 | 0.332 | 0.688 | 0.688 | about 0.15 |
| run ring | 0.000 | 0.000 | 0.529 | 0.529 | 0.34 at 2.5 MHz, 0.58 at 4.3 MHz |
| phase generator | 0.000 | 0.000 | 1.038 | 1.036 | with the pull-downs, about 0.10 |
| detector and counter | 0.000 | 0.000 | 0.068 | 0.067 |  |
| start ring, stopped | 0.000 | 0.000 | -0.000 | -0.000 |  |
| VB doubler | 0.000 | 0.000 | 0.764 | 0.759 | measured |
| remainder | 0.000 | 0.000 | 0.000 | 0.000 |  |
| output | 2.284 | 3.766 | 2.462 | 6.050 | |
| input | 4.227 | 6.899 | 7.863 | 13.264 | |

- The running clock at tt is twice the stand-in's 2.5 MHz, so every loss that is paid a cycle doubles. The clock path (every item but the pump, the pull-ups' drop and their leak) takes 4.82 uW at 3 uA, against about 1.2 uW in the plan's probe. The peak moves to 3 uA, where the pump's own losses are large enough to share.
- The phase generator (1.04 uW) and the control lines (1.09 uW) are the largest items. The phase generator's gates add up to about 36 um2 after this study resized its outputs for the drivers' inputs (it was 1.35 uW before). The control lines carry the stages' control nodes, whose gate loads are set by the stage.
- The MIM bottom plates take 0.69 uW, from 143 fF on each pump line (five stages of the extracted 28.6 fF), not the plan's 0.15 uW.
- The pull-ups leak 0.25 to 0.40 uW from VIN while their line is low, because their gates rest at VIN (see `doc/drivers.rst`).
- The VB doubler loses 0.76 uW delivering 4.17 uA of VB. It takes 10.02 uA from VIN for it, 1.20 times what an ideal doubler would take.
- The pump item is the power into the stage chain from VIN less the output, the pull-ups' drop and the plates. It falls to 0.05 uW at 1 uA and below 0 at 0.5 uA. The control lines' charge, which the clamps and resets dump into each stage's input, also reaches the output, and we did not split that share out.
- The pump's own loss on the schematic leaves out the extracted Cs of the pumped nodes, the well diodes and the stage's wiring capacitance on and between its four control lines. This study puts only each line's capacitance to VSS on the stages, and the stage bench drives its lines from ideal sources, so neither pays for that wiring's load on VB. With the extracted stage in place of the schematic stages the block falls short of 45 % at tt: the row fails on the extracted block, a case seen failing in runs that are not part of this study.

## Start at ss and -20 C

From 0 V with 20 pF and 1 uA drawn from the start:

| clock | VOUT at 20 us (V) | VOUT at 50 us (V) | VOUT at 100 us (V) | VOUT at 130 us (V) | change in the last 0.4 us (%) | t90 (us) | RUN (us) | VB (V) | clock (MHz) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| stand-in | 1.878 | 2.299 | 2.332 | 2.333 | 0.000 | 27.3 | none | 0.780 | 2.50 |
| running | -0.838 | 1.251 | 2.385 | 2.391 | 0.006 | 64.7 | 37.6 | 0.840 | 3.61 |

With the running clock the lines stay low until RUN at 37.6 us, and the 1 uA load pulls VOUT down to -0.84 V through the stages' junctions. The pump then reaches 90 % of its final 2.391 V at 64.7 us, against the 50 us of rise_90. The pump's own part on the schematic stages, measured with the stand-in from 0 V, is 27.3 us, and RUN comes at 37.6 us against the plan's 15 us. The extracted stage lengthens the pump's part too, as runs that are not part of this study showed, so a start sequence at the plan's 15 us would not by itself bring the block under 50 us. Every node of the drivers starts from 0 V: the restore nodes u_h from their control-line kicks, the pull-up gates through them, and the drivers' rail once DET opens its header.

## Lines

| PVT, clock, load | line | high (V) | low (V) | dip (V) | bounce (V) | rise (ns) | fall (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss -20 C, running, 1 uA | CK1 | 0.455 | -0.021 | 0.406 | 0.044 | 0.74 | 0.84 |
| ss -20 C, running, 1 uA | CK2 | 0.454 | -0.021 | 0.406 | 0.041 | 0.72 | 0.83 |
| ss -20 C, running, 1 uA | CP1 | 0.853 | -0.016 | 0.756 | 0.060 | 5.52 | 2.11 |
| ss -20 C, running, 1 uA | CP2 | 0.852 | -0.015 | 0.761 | 0.084 | 7.10 | 2.46 |
| ss -20 C, running, 1 uA | CW1 | 0.881 | -0.013 | 0.757 | 0.075 | 2.35 | 0.89 |
| ss -20 C, running, 1 uA | CW2 | 0.887 | -0.014 | 0.760 | 0.071 | 1.57 | 0.64 |
| ss -20 C, stand-in, 1 uA | CK1 | 0.454 | -0.019 | 0.408 | 0.039 | 0.89 | 1.40 |
| ss -20 C, stand-in, 1 uA | CK2 | 0.453 | -0.019 | 0.406 | 0.037 | 0.89 | 1.40 |
| ss -20 C, stand-in, 1 uA | CP1 | 0.789 | -0.014 | 0.703 | 0.060 | 9.75 | 3.26 |
| ss -20 C, stand-in, 1 uA | CP2 | 0.788 | -0.013 | 0.703 | 0.075 | 11.92 | 3.79 |
| ss -20 C, stand-in, 1 uA | CW1 | 0.796 | -0.005 | 0.705 | 0.076 | 4.30 | 1.73 |
| ss -20 C, stand-in, 1 uA | CW2 | 0.802 | -0.005 | 0.705 | 0.076 | 3.25 | 1.16 |
| tt 27 C, running, 3 uA | CK1 | 0.455 | -0.020 | 0.386 | 0.072 | 0.53 | 0.67 |
| tt 27 C, running, 3 uA | CK2 | 0.455 | -0.019 | 0.388 | 0.074 | 0.53 | 0.67 |
| tt 27 C, running, 3 uA | CP1 | 0.850 | -0.019 | 0.749 | 0.076 | 2.96 | 1.75 |
| tt 27 C, running, 3 uA | CP2 | 0.846 | -0.017 | 0.745 | 0.082 | 3.77 | 2.09 |
| tt 27 C, running, 3 uA | CW1 | 0.883 | -0.016 | 0.745 | 0.080 | 1.32 | 0.70 |
| tt 27 C, running, 3 uA | CW2 | 0.895 | -0.018 | 0.750 | 0.065 | 0.96 | 0.49 |
| ff 85 C, running, 1 uA | CK1 | 0.456 | -0.001 | 0.413 | 0.044 | 1.24 | 0.91 |
| ff 85 C, running, 1 uA | CK2 | 0.456 | -0.001 | 0.407 | 0.044 | 1.24 | 0.90 |
| ff 85 C, running, 1 uA | CP1 | 0.718 | -0.019 | 0.642 | 0.068 | 2.85 | 3.11 |
| ff 85 C, running, 1 uA | CP2 | 0.711 | -0.017 | 0.639 | 0.065 | 3.55 | 3.87 |
| ff 85 C, running, 1 uA | CW1 | 0.774 | -0.009 | 0.640 | 0.070 | 2.17 | 0.91 |
| ff 85 C, running, 1 uA | CW2 | 0.781 | -0.010 | 0.639 | 0.063 | 1.95 | 0.63 |

The pump lines swing the whole of VIN with edges under 1.4 ns at every point, far inside the plan's 15 ns. Under load a pump line dips to 0.39 to 0.41 V while its transfer runs and bounces to 0.04 to 0.08 V while the other side refills, which the pull-ups' drop and the pump item above carry. The control lines reach 0.85 to 0.89 V on the doubler's VB with the running clock. CP rises in up to 7.1 ns at ss and -20 C behind its L = 0.5 um pfet.

Timing rules at the lines (margin in ns, negative where broken):

| PVT, clock, load | overlap | nest_before | nest_after | cw_lead | cw_late | cw_early | pulse |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss -20 C, running, 1 uA | 24.09 | 12.17 | 26.32 | 8.47 | 4.77 | 0.06 | 10.01 |
| tt 27 C, running, 3 uA | 14.74 | 4.33 | 10.40 | 4.41 | 4.89 | -0.02 | 14.43 |
| ff 85 C, running, 1 uA | 18.98 | 3.33 | 10.53 | 4.03 | 5.06 | -0.30 | 23.87 |
| ss -20 C, stand-in, 1 uA | 18.19 | 6.93 | 20.32 | -2.17 | 5.59 | -0.89 | 93.88 |
| tt 27 C, stand-in, 1 uA | 16.40 | 13.84 | 19.18 | -0.04 | 4.33 | 0.51 | 100.06 |
| ff 85 C, stand-in, 1 uA | 15.43 | 15.73 | 19.63 | 1.25 | 3.08 | 1.76 | 99.89 |

Every rule holds with the running clock at ss and -20 C. At tt and at ff and 85 C CW starts to rise 0.02 and 0.30 ns before CP starts to fall (cw_early), where the rule asks it to wait for CP. At the oscillator's outputs the same rule held with 0.7 to 1.2 ns to spare (`study/clock/README.md`), so the drivers' CP chain, which drives the heavier line, takes that margin. The stand-in's CW is the exact complement of CP, with no lead, so its cw_lead and cw_early measure only the two chains' skew and are not a test of the rules.

## ff and 85 C

| PVT, clock | VOUT (V) | VB (V) | lowest VB (V) | clock (MHz) | efficiency (%) | RUN (us) |
| --- | --- | --- | --- | --- | --- | --- |
| ff 85 C, running | 2.362 | 0.710 | 0.644 | 4.38 | 17.6 | 1.2 |
| ff 85 C, stand-in | 2.224 | 0.800 | 0.800 | 2.50 | 37.0 | none |

On nominal devices the block hands over at ff and 85 C and settles at 2.362 V. Under the kit's mismatch models it cycles between modes at that corner, as a sample with the extracted stage did in runs that are not part of this study. The clock study, with a 2 uA sink standing in for the drivers, cycled between modes there. With the stand-in clock at that corner the drivers draw 1.64 uA from VB with their logic pfets at L = 0.5 um, against 4.45 uA at L = 0.35 um (stand-in run tagged `_h`, before the pull-ups grew to 9 um). The phase generator (3.93 uW) and the doubler (2.64 uW) leak heavily at 85 C, so the efficiency there is 17.6 %.

## VB doubler under its real load

The run doubler was left as the clock study drew it (2 x 8 pF flying capacitors, 1 pF reservoir with its bottom plate on VIN). With the real drivers and phase generator on it:

| PVT, load | VB delivered (uA) | VIN into the doubler (uA) | VB mean (V) | VB lowest (V) |
| --- | --- | --- | --- | --- |
| tt 27 C, 3 uA | 4.17 | 10.02 | 0.828 | 0.784 |
| ss -20 C, 1 uA | 2.59 | 6.17 | 0.840 | 0.803 |
| ff 85 C, 1 uA | 7.30 | 20.46 | 0.710 | 0.644 |

VB stays above the 0.80 V that the run ring is sized for at ss and -20 C, at its lowest too. A smaller doubler, which the area needs (pending `sculpt:study:clock_area`), was not run here, and at ff and 85 C the phase generator's leakage already takes VB to 0.71 V.

## Attempts on the efficiency row

| run | change | peak at tt with the running clock |
| --- | --- | --- |
| `_final` | pull-ups 6 um, drivers' logic pfets at L = 0.5 um behind the DET header, oscillator as the clock study left it | 44.4 % at 3 uA (41.5 % at 2, 43.2 % at 4 uA) |
| `_v2` | pull-ups 9 um, and the phase generator's CK, CP and CW outputs resized for the drivers' inputs | 45.6 % at 3 and 3.5 uA |

An earlier form with 16 um pull-ups and 0.6 pF kicks leaked about 1.9 uA a pull-up while its line was low at tt, and the drivers' logic at L = 0.35 um drew about 4 uA from VB at ff and 85 C. Neither was run through the whole sweep.
