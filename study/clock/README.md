# Clock study

The pump needs six lines from a clock that starts on VIN alone and runs between 2 and 8 MHz at every corner. We studied the plan's start sequence on the schematic: a start ring on VIN that clocks only a doubler making VB, a detector that hands over to a long-channel ring on VB once VB is good, and a phase generator on VB. The chosen circuit is `sculpt_ring_osc` (device tables in `sculpt/blocks/ring_osc.py`, schematic `xschem/sculpt_ring_osc.sch` written by `xschem/ring_osc.py`), described in `doc/clock.rst`. Every figure in the tables of the last sections is taken on the netlist that xschem makes of that schematic.

The tables below are of the circuit as the clock study left it, with the phase generator's CK and CP outputs at 1.5/3.0 um and its CW NORs at 1.5/6.0 um, each into a 50 fF stand-in load. The block study (`study/block/README.md`) since gave the oscillator a DET port for the line drivers' rail and resized those outputs for the drivers' first gates, about 10 fF each (0.42/0.84 um, and 0.42/1.68 um for the CW NORs). The clock study was not run again on the resized cell, and the block study's figures are the ones on it.

## Method

`osc.py` netlists the schematic, splits each part's VIN and VB through 0 V sources of its own (`sculpt.benches.clock.split_supplies`), and runs the cell from 0 V at each PVT point. VIN ramps from 0 to 0.45 V in 1 us. Each line output carries 50 fF in place of the drivers' inputs. The VB load of the line drivers and control lines, which are not built yet, is stood in by a 2 uA sink that turns on when RUN passes 0.4 V. That is the plan's 0.33 pC a cycle at about 6 MHz. The run stops at 45 us with a 2 ns largest step, and the measurements (`sculpt.benches.clock`) read the waves as shares of VB.

| figure | how it is taken |
| --- | --- |
| start ring | frequency of one ring node over the last four cycles before DET, and its swing over the last microsecond |
| VB above 0.85 V | first time VB passes 0.85 V |
| DET, RUN | first time each passes 90 % (DET) or 50 % (RUN) of VB while VB is above VIN |
| running clock | frequency of CK1 over the last four cycles |
| timing rules | worst margin of each rule from 3 us after RUN to the end, at 10 % and 90 % of VB |
| first pulse share | least ratio over the six lines of the first whole pulse after RUN to the median of the last four, at 50 % of VB |
| currents | means over the last 2 us, positive into the part |

`--vb 0.8` holds VB with an ideal source, so the run mode is measured on the lowest rail the run ring is sized for. `doubler.py` runs the doubler alone on ideal start phases (single against two-stage) and the doubler's leakage in run mode with its phases stopped.

    python3 study/clock/osc.py --points thirteen --jobs 7
    python3 study/clock/osc.py --points thirteen --jobs 7 --vb 0.8
    python3 study/clock/doubler.py

Work files go to `build/study/clock/`. The PVT points are ss, tt and ff at -20, 27 and 85 C with the passive corners paired as in the sign-off configuration, and sf and fs at -20 and 85 C with nominal passives (the crossings).

## Choices

The forms below were weighed in schematic probes during the study. Their decks were scratch work and are not kept in the repository, so their figures can't be rerun from here. Only the chosen circuit's figures below were rerun.

### Start ring

- A 3-stage ring of nfet 4 and pfet 1 um sat at its metastable point at ss and sf at -20 C when every node started at 0 V, and swung only 0.29 to 0.45 V at fs and 85 C. Five-stage rings at Wn/Wp from 6 to 19 ran at 0.79 to 1.16 MHz at ss and -20 C and 0.36 to 0.75 MHz at sf and -20 C, with a low level at fs and 85 C from 0.004 to 0.156 V. The pfet carries 0.5 to 660 times the nfet's current per um at 0.45 V over the thirteen points, so no width ratio is balanced everywhere. We took seven stages at Wn/Wp = 10.
- A kick capacitor from the rail started the ring when VIN stepped in 1 ns but not when it ramped in 1 us. The first stage is now a NOR held low until a small capacitor has charged.
- A cross-coupled restorer split the 7-stage period about 4/7 and 3/7. With a NOR non-overlap after it, one phase was 32 to 37 % of the period and was lost at tt, ff and fs at -20 C and at fs and 85 C. The divide-by-2 that replaced it makes both phases from one ring period each.
- A non-overlap made from a 4-inverter delay line left each phase only 17 to 20 % of the period, and a chain from such a phase to the 160 um plate drivers could not finish an edge within it. The gap is now made by a NOR that takes the other phase at the plate driver's input, behind the buffers.

### VB doubler

- The doubler alone on ideal start phases of 0.3 MHz with 100 ns gaps (`doubler.py`, run of 2026-12-24):

  | form | PVT | VB at 10 us (V) | VB at 20 us (V) | VB at 30 us (V) | VB at 40 us (V) | VB above 0.85 V (us) |
  | --- | --- | --- | --- | --- | --- | --- |
  | single | ss-20 | 0.767 | 0.849 | 0.849 | 0.849 | 15.0 |
  | single | sf-20 | 0.681 | 0.797 | 0.812 | 0.813 | not reached |
  | two | ss-20 | 0.597 | 0.882 | 1.104 | 1.225 | 18.6 |
  | two | sf-20 | 0.507 | 0.792 | 0.972 | 1.075 | 22.3 |

  A single stage creeps toward 2·VIN less its losses. At ss and -20 C it touches 0.85 V on its ripple at 15.0 us and settles at 0.849 V, and at sf and -20 C it settles at 0.813 V. The two-stage form aims at 3·VIN and passes the detector's level on the steep part of its rise, so it was chosen, although it is 3.6 us slower to 0.85 V at ss and -20 C.
- The start doubler is limited by the refill of its flying capacitors through switches with 0.45 V of drive, and its time to 0.85 V grew by about 9 us for each pF on VB in the probes. It therefore carries only its 1 pF reservoir until DET.
- A cross-coupled switch with 0.45 V of drive passes about 9 nA per um at ss and -20 C, so the run doubler's switches are driven from VB: the input nfets' gates are bootstrapped to VIN + VB and the output pfets are driven 0/VB. A pfet input switch gated 0/VB would need about 100 um, and switching its gate would cost about 1 uA from VB at 3 MHz. Precharging the run doubler's top nodes to VIN before it starts kept the first boost from drawing VB down.
- The run doubler and its phases start at DET rather than at RUN, so that it carries the VB ring and the counter through the count. Started at RUN, VB fell from 0.84 to 0.55 V during the count at tt and 27 C and collapsed to 0.33 V after RUN (first whole-block run).

### Detector, VB ring and phase generator

- The detector's trip level follows 2·VIN less nUt·ln 8 because both sense pfets have their bodies on their sources. A plain inverter on VIN trips at VB = 0.30 V at ss and -20 C, where the VB ring does not run.
- The VB ring (nfet 0.42/4.6, pfet 1.5/4.6) gave 2.88 MHz at ss and -20 C with VB at 0.80 V and 7.04 MHz at ff and 85 C with 0.90 V in the probes, against 2.83 MHz at L = 5 um before the tap buffers and enable devices were added.
- At L = 0.35 um the counter alone drew 7.8 uA from VB at fs and 85 C through pfet leakage, so the counter, the detector and the ring's enables use L = 1 um.

## Whole sequence at the thirteen points

`osc.py --points thirteen --jobs 7` on 2026-12-24 (106 CPU minutes, 19.7 minutes on 7 cores). Start mode and VB:

| PVT | start ring (MHz) | ring swing (V) | start phase high (V) | VB at 5 us (V) | VB at 10 us (V) | VB at 15 us (V) | VB at 20 us (V) | VB at 30 us (V) | VB at 45 us (V) | VB above 0.85 V (us) | DET (us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | 0.502 | 0.519 | 0.461 | 0.400 | 0.429 | 0.531 | 0.594 | 0.790 | 0.767 | 32.7 | 35.4 |
| ss27 | 2.1 | 0.515 | 0.461 | 0.642 | 0.805 | 0.805 | 0.794 | 0.803 | 0.800 | 7.2 | 7.5 |
| ss85 | 6.1 | 0.501 | 0.460 | 0.810 | 0.810 | 0.810 | 0.807 | 0.800 | 0.798 | 2.7 | 2.7 |
| tt-20 | 2.18 | 0.508 | 0.463 | 0.622 | 0.802 | 0.801 | 0.803 | 0.811 | 0.803 | 8.2 | 8.6 |
| tt27 | 5.9 | 0.500 | 0.462 | 0.805 | 0.808 | 0.804 | 0.804 | 0.808 | 0.803 | 3.0 | 3.0 |
| tt85 | 12.6 | 0.483 | 0.460 | 0.785 | 0.786 | 0.788 | 0.786 | 0.789 | 0.784 | 1.8 | 1.6 |
| ff-20 | 5.83 | 0.492 | 0.463 | 0.804 | 0.803 | 0.799 | 0.800 | 0.803 | 0.798 | 3.4 | 3.3 |
| ff27 | 12.3 | 0.480 | 0.461 | 0.785 | 0.784 | 0.788 | 0.787 | 0.781 | 0.787 | 1.9 | 1.8 |
| ff85 | 21.4 | 0.467 | 0.457 | 0.784 | 0.590 | 0.723 | 0.334 | 0.410 | 0.632 | none | 1.3 |
| sf-20 | 0.27 | 0.521 | 0.455 | 0.378 | 0.374 | 0.374 | 0.378 | 0.429 | 0.472 | none | none |
| sf85 | 6.17 | 0.508 | 0.455 | 0.795 | 0.795 | 0.805 | 0.804 | 0.796 | 0.798 | 2.7 | 2.9 |
| fs-20 | 1.69 | 0.461 | 0.458 | 0.635 | 0.797 | 0.798 | 0.798 | 0.804 | 0.798 | 7.3 | 7.1 |
| fs85 | 9.88 | 0.444 | 0.452 | 0.526 | 0.578 | 0.452 | 0.465 | 0.461 | 0.494 | none | 1.7 |

Hand-over and run mode:

| PVT | RUN (us) | VB at RUN (V) | lowest VB after (V) | VB settled (V) | running clock (MHz) | first pulse share | both CK low (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | 36.3 | 0.847 | 0.638 | 0.774 | 2.43 | 0.647 | 0.0 |
| ss27 | 8.4 | 0.839 | 0.698 | 0.802 | 3.54 | 0.716 | 0.0 |
| ss85 | 3.5 | 0.827 | 0.705 | 0.803 | 3.89 | 0.785 | 0.0 |
| tt-20 | 9.3 | 0.834 | 0.700 | 0.805 | 4.39 | 0.758 | 0.0 |
| tt27 | 3.7 | 0.823 | 0.703 | 0.804 | 4.68 | 0.806 | 0.0 |
| tt85 | 2.3 | 0.786 | 0.684 | 0.786 | 4.57 | 0.841 | 0.0 |
| ff-20 | 3.9 | 0.802 | 0.700 | 0.801 | 5.62 | 0.832 | 0.0 |
| ff27 | 2.3 | 0.738 | 0.680 | 0.787 | 5.42 | 0.855 | 0.0 |
| ff85 | 2.0 | 0.656 | 0.327 | 0.700 | 3.67 | 0.716 | 8733.2 |
| sf-20 | none | none | none | 0.467 | none | none | none |
| sf85 | 3.6 | 0.805 | 0.643 | 0.797 | 4.28 | 0.301 | 0.0 |
| fs-20 | 7.8 | 0.766 | 0.700 | 0.799 | 4.62 | 0.851 | 0.0 |
| fs85 | none | none | none | 0.514 | none | none | none |

Worst margin of each timing rule (ns, negative where it is broken), from 3 us after RUN:

| PVT | overlap | nest_before | nest_after | cw_lead | cw_late | cw_early | pulse |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | 36.2 | 23.4 | 53.1 | 10.3 | 2.5 | 2.4 | 12.5 |
| ss27 | 24.8 | 14.9 | 22.3 | 6.5 | 3.2 | 1.7 | 17.4 |
| ss85 | 23.9 | 11.8 | 14.0 | 5.0 | 3.5 | 1.4 | 21.6 |
| tt-20 | 16.0 | 9.6 | 15.6 | 4.9 | 3.6 | 1.4 | 12.7 |
| tt27 | 16.0 | 8.1 | 10.8 | 4.0 | 3.8 | 1.2 | 15.2 |
| tt85 | 18.1 | 7.5 | 8.9 | 3.5 | 3.9 | 1.1 | 19.3 |
| ff-20 | 9.8 | 5.2 | 8.2 | 3.2 | 4.0 | 0.9 | 9.9 |
| ff27 | 11.7 | 5.2 | 7.1 | 2.9 | 4.1 | 0.9 | 13.1 |
| ff85 | -15.0 | -892.3 | -892.3 | -887.4 | 2.8 | 1.2 | 27.0 |
| sf-20 | none | none | none | none | none | none | none |
| sf85 | 16.2 | 10.7 | 15.5 | 5.4 | 3.8 | 1.2 | 13.2 |
| fs-20 | 19.5 | 6.8 | 8.1 | 3.2 | 3.5 | 1.4 | 18.9 |
| fs85 | none | none | none | none | none | none | none |

Mean currents over the last 2 us (uA, positive into the part; S start ring, D doubler, R detector, run ring, counter and phase generator):

| PVT | VIN into S (uA) | VB into S (uA) | VIN into D (uA) | VB into D (uA) | VIN into R (uA) | VB into R (uA) | VIN source (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | -0.001 | 0.000 | 7.310 | -3.333 | -0.001 | 1.333 | 7.308 |
| ss27 | 0.001 | 0.000 | 9.107 | -4.067 | 0.001 | 2.067 | 9.109 |
| ss85 | 0.002 | 0.000 | 10.374 | -4.552 | 0.007 | 2.552 | 10.383 |
| tt-20 | -0.001 | 0.000 | 10.528 | -4.608 | -0.000 | 2.608 | 10.527 |
| tt27 | -0.000 | 0.000 | 11.562 | -4.999 | 0.004 | 2.999 | 11.566 |
| tt85 | 0.001 | 0.000 | 13.905 | -5.757 | 0.015 | 3.757 | 13.922 |
| ff-20 | 0.000 | 0.000 | 12.988 | -5.598 | 0.004 | 3.598 | 12.992 |
| ff27 | -0.002 | 0.000 | 14.890 | -6.213 | 0.013 | 4.213 | 14.901 |
| ff85 | 5.798 | 0.000 | 24.183 | -7.349 | 0.028 | 6.198 | 30.009 |
| sf-20 | none | none | none | none | none | none | none |
| sf85 | 0.001 | 0.000 | 10.776 | -4.687 | 0.004 | 2.687 | 10.781 |
| fs-20 | -0.002 | 0.000 | 12.435 | -5.301 | 0.002 | 3.301 | 12.435 |
| fs85 | none | none | none | none | none | none | none |

The sequence completes at ten points: VB settles at 0.774 to 0.805 V, the running clock is 2.43 to 5.62 MHz, both pump-line signals are never low together, and every timing rule holds. It misses in four ways.

- At ss and -20 C RUN rises 36.3 us after VIN steps up, against the plan's 15 us. The start doubler, clocked by 0.25 MHz phases, passes 0.85 V at 32.7 us. The running clock there is 2.43 MHz with VB at 0.774 V, under the plan's 2.8 MHz.
- At ff and 85 C VB passes the detector at 1.3 us but the run doubler cannot hold it once the phase generator and the sink are on. VB falls to 0.33 V, DET falls and the block cycles between modes. The timing rules are broken while it does.
- At sf and -20 C the start ring runs at only 0.27 MHz, and VB is at 0.47 V after 45 us. At fs and 85 C VB stays near 0.5 V.
- The first whole pulse after RUN is 0.30 to 0.86 of the settled one, so the change-over shortens phases. The next section shows that RUN's slow edge, not VB's droop of 0.06 to 0.21 V after RUN (0.33 V at ff and 85 C), is the cause.

Three earlier whole-block runs led to this circuit. In the first (six points), the run doubler and its phases started at RUN. At tt and 27 C VB fell from 0.84 V at DET to 0.55 V at RUN and collapsed to 0.33 V after it, at tt and -20 C the block cycled without reaching RUN, and ss and sf at -20 C and ff and fs at 85 C never handed over. Started at DET instead, the run doubler carried the count, and eight of the thirteen points settled (second and third runs). ff and fs at 85 C still stalled near 0.43 V, because the idle VB logic leaked 3.9 uA at ff and 85 C with VB at 0.40 V, fs at -20 C stalled at 0.57 V, and ss at -20 C collapsed to 0.17 V after RUN. The present circuit gates the phase generator's rail and the run doubler's logic off until DET, holds RUN with a smaller capacitor (1 pF drew VB from 0.84 to 0.47 V at the hand-over), takes the run phases from one ring tap and its nesting delay, and puts the reservoir's bottom plate on VIN.

## Run mode on a held VB

`osc.py --points thirteen --jobs 7 --vb 0.8` on 2026-12-24 (139 CPU minutes, 23.1 minutes on 7 cores) holds VB at 0.80 V from an ideal source, the lowest VB the run ring is sized for. DET then rises during the VIN ramp, so the start ring gives no figures. Hand-over and run mode:

| PVT | start ring (MHz) | ring swing (V) | start phase high (V) | VB at 5 us (V) | VB at 10 us (V) | VB at 15 us (V) | VB at 20 us (V) | VB at 30 us (V) | VB at 45 us (V) | VB above 0.85 V (us) | DET (us) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 1.0 |
| ss27 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.9 |
| ss85 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.8 |
| tt-20 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.9 |
| tt27 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.8 |
| tt85 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.6 |
| ff-20 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.8 |
| ff27 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.7 |
| ff85 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.6 |
| sf-20 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 1.0 |
| sf85 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.8 |
| fs-20 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.8 |
| fs85 | none | none | none | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | 0.800 | none | 0.6 |

Hand-over and run mode:

| PVT | RUN (us) | VB at RUN (V) | lowest VB after (V) | VB settled (V) | running clock (MHz) | first pulse share | both CK low (ns) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | 2.5 | 0.800 | 0.800 | 0.800 | 2.89 | 0.514 | 0.0 |
| ss27 | 2.1 | 0.800 | 0.800 | 0.800 | 3.5 | 0.624 | 0.0 |
| ss85 | 1.9 | 0.800 | 0.800 | 0.800 | 3.84 | 0.737 | 0.0 |
| tt-20 | 1.9 | 0.800 | 0.800 | 0.800 | 4.29 | 0.668 | 0.0 |
| tt27 | 1.7 | 0.800 | 0.800 | 0.800 | 4.6 | 0.750 | 0.0 |
| tt85 | 1.6 | 0.800 | 0.800 | 0.800 | 4.75 | 0.813 | 0.0 |
| ff-20 | 1.6 | 0.800 | 0.800 | 0.800 | 5.57 | 0.783 | 0.0 |
| ff27 | 1.5 | 0.800 | 0.800 | 0.800 | 5.65 | 0.825 | 0.0 |
| ff85 | 1.4 | 0.800 | 0.800 | 0.800 | 5.64 | 0.859 | 0.0 |
| sf-20 | 2.6 | 0.800 | 0.800 | 0.800 | 2.38 | 0.557 | 0.0 |
| sf85 | 1.8 | 0.800 | 0.800 | 0.800 | 4.3 | 0.313 | 0.0 |
| fs-20 | 1.7 | 0.800 | 0.800 | 0.800 | 4.62 | 0.823 | 0.0 |
| fs85 | 1.6 | 0.800 | 0.800 | 0.800 | 4.57 | 0.891 | 0.0 |

Worst margin of each timing rule (ns), from 3 us after RUN, measured again with `--again` after the mend of cw_lead described below:

| PVT | overlap | nest_before | nest_after | cw_lead | cw_late | cw_early | pulse |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | 35.7 | 26.3 | 26.6 | 11.5 | 2.7 | 2.3 | 14.7 |
| ss27 | 28.0 | 17.5 | 15.8 | 7.5 | 3.2 | 1.8 | 21.0 |
| ss85 | 24.7 | 13.2 | 10.6 | 5.4 | 3.5 | 1.4 | 25.0 |
| tt-20 | 18.3 | 11.4 | 11.0 | 5.5 | 3.6 | 1.4 | 17.4 |
| tt27 | 16.7 | 9.2 | 7.9 | 4.4 | 3.8 | 1.2 | 19.0 |
| tt85 | 16.3 | 7.8 | 5.9 | 3.6 | 4.0 | 1.0 | 21.2 |
| ff-20 | 10.2 | 6.0 | 5.6 | 3.5 | 4.1 | 0.9 | 13.4 |
| ff27 | 10.3 | 5.4 | 4.3 | 3.0 | 4.2 | 0.8 | 15.0 |
| ff85 | 11.4 | 4.6 | 3.5 | 2.4 | 4.3 | 0.7 | 16.7 |
| sf-20 | 39.8 | 36.0 | 40.4 | 16.8 | 3.0 | 2.0 | 9.8 |
| sf85 | 18.4 | 11.8 | 10.8 | 5.8 | 3.8 | 1.2 | 16.6 |
| fs-20 | 17.7 | 7.7 | 5.6 | 3.4 | 3.6 | 1.3 | 22.1 |
| fs85 | 18.3 | 5.8 | 4.5 | 2.2 | 4.1 | 0.9 | 24.2 |

Mean currents over the last 2 us (uA, positive into the part):

| PVT | VIN into S (uA) | VB into S (uA) | VIN into D (uA) | VB into D (uA) | VIN into R (uA) | VB into R (uA) | VIN source (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss-20 | 0.000 | 0.000 | 8.901 | -4.152 | 0.000 | 1.569 | 8.902 |
| ss27 | 0.000 | 0.000 | 11.184 | -5.110 | 0.001 | 2.017 | 11.185 |
| ss85 | 0.000 | 0.000 | 12.605 | -5.605 | 0.006 | 2.485 | 12.611 |
| tt-20 | 0.000 | 0.000 | 12.516 | -5.696 | 0.001 | 2.443 | 12.517 |
| tt27 | 0.000 | 0.000 | 13.670 | -6.063 | 0.004 | 2.906 | 13.674 |
| tt85 | 0.000 | 0.000 | 14.023 | -5.796 | 0.015 | 3.882 | 14.039 |
| ff-20 | 0.000 | 0.000 | 14.787 | -6.547 | 0.004 | 3.492 | 14.790 |
| ff27 | 0.000 | 0.000 | 15.270 | -6.335 | 0.013 | 4.415 | 15.283 |
| ff85 | 0.003 | 0.000 | 14.849 | -4.157 | 0.029 | 8.461 | 14.881 |
| sf-20 | 0.000 | 0.000 | 6.405 | -2.963 | 0.000 | 1.272 | 6.405 |
| sf85 | 0.000 | 0.000 | 12.293 | -5.465 | 0.003 | 2.647 | 12.296 |
| fs-20 | 0.000 | 0.000 | 13.625 | -5.982 | 0.004 | 3.223 | 13.629 |
| fs85 | 0.009 | 0.000 | 11.395 | -0.382 | 0.021 | 11.991 | 11.425 |

The run ring gives 2.89 MHz at ss and -20 C, above the 2.8 MHz it is sized for, and 2.38 to 5.65 MHz over the thirteen points. Every rule holds at all thirteen points. The first measurement of these waves printed a cw_lead of -175.9 ns at ff and -20 C. That was the measurement's fault: a control pulse that rose just after the start of the judged window was held against the next CW fall, because CW's fall before it lay outside the window. `sculpt.benches.clock.rule_margins` now leaves such a pulse unjudged on the lead (its test cuts a window between a CW fall and the CP rise), and the waves measured again give 3.5 ns there. The tables of the first section were measured again the same way and did not change.

The first whole pulse after RUN is 0.31 to 0.89 of the settled one here too, with VB fixed, so the shortening does not come from VB's droop. RUN rises slowly: from 10 to 90 % it takes 161 ns at ss and -20 C (VB held at 0.80 V) and 58 ns at tt and 27 C, against the ring stage delay of about 58 ns at ss and -20 C by which the counter places it ahead of the first phase. The 0.3 pF that holds RUN low during the VIN ramp and the clamp that fights it are the cause, and the phase generator then starts inside a phase. A fast copy of RUN for the phase generator alone, with the capacitor only on the copy that gates the start ring, should restore whole first pulses. It was not drawn or run.

## Currents and the efficiency budget

At tt and 27 C, in run mode with the 2 uA sink, the cell takes 11.57 uA from VIN. The doubler takes 11.56 uA from VIN for the 5.00 uA it puts into VB, 2.31 times the VB current, where an ideal doubler takes 2. Each uA from VB therefore costs 1.04 uW from VIN.

| load on VB at tt, 27 C | from VB (uA) | cost from VIN (uW) | plan's budget (uW) |
| --- | --- | --- | --- |
| detector, run ring, counter and phase generator | 3.00 | 3.12 | 0.58 for the run ring at 4.3 MHz |
| of which the 50 fF stand-in loads on the eight outputs (C·V·f at 0.804 V and 4.68 MHz) | 1.50 | 1.57 | part of the drivers' line |
| sink standing in for the drivers and control lines | 2.00 | 2.08 | 0.80 |
| start ring, stopped | 0.00 | 0.00 | |

The VB part alone costs more than the pump's output power at 1 uA (about 2.25 uW), so it breaks the efficiency budget before the drivers are added. Its current is mostly the phase generator's, half of it into the stand-in loads that the drivers' inputs will replace.

The doubler with its phases stopped and VB held at 0.9 V in run mode (`doubler.py`, 2026-12-24):

| PVT | from VB (nA) | back into VIN (nA) |
| --- | --- | --- |
| tt27 | 17.1 | 0.0 |
| ff85 | 1712.2 | 64.6 |
| fs85 | 3547.1 | 228.4 |
| sf85 | 10.1 | -11.0 |
| ss85 | 29.9 | -1.4 |

Back into VIN it leaks 65 nA at ff and 85 C and 228 nA at fs and 85 C, inside the plan's 0.3 to 0.7 uA. The 1.7 to 3.5 uA it draws from VB at 85 C was not traced to its devices.

## Area

`area_estimate()` in `sculpt/blocks/ring_osc.py` counts each MIM unit as its side plus 2 um, squared, and each transistor as W/nf + 1 by nf·(L + 1) + 0.5 um, and scales them by the ratios of drawn area to these sums on `sculpt_stage` (1.14) and `sculpt_inverter_chain` (1.76). It gives 16,000 um2 of MIM (23.9 pF, of which the run doubler's 2 x 8 pF is 10,450 um2) and 6,700 um2 of transistors, against the plan's 3,700 um2 for the doubler, the rings, the detector and the phase generator. The run doubler's capacitors could become MOS capacitors under the pump's MIM, as the plan allows, but that form was not simulated.

