# Run records

CPU time is user plus system time of the whole command, read with `time` on the development machine (8 cores) on 2026-12-24, with Magic's device cache already filled except in the clean-clone run. The architecture's budgets are in core-minutes.

| run | what it holds | CPU | wall | budget |
| --- | --- | --- | --- | --- |
| `signoff run signoff/gallery.toml --only drc,lvs,pex -j 2` | DRC, LVS and extraction of the three switch-pair and the three MIM-array cells | 17.9 s | 11.8 s | 15 core-minutes for every cell |
| `signoff run signoff/gallery.toml --only spec -j 2` | the ron bench at 9 PVT points and the mim bench at tt, with extraction | 8.7 s | 6.8 s | none set |
| `signoff run signoff/gallery.toml --only faults -j 2` | the two pocket-ring faults, each rebuilt in a copy | 21.0 s | 10.8 s | part of the 90 core-minutes of the whole run |
| `signoff run signoff/gallery.toml -j 4` | the whole gallery run before the inverter chains: six cells, the ron and mim benches and three faults | 48.6 s | 24.8 s | part of the 90 core-minutes of the whole run |
| `signoff run signoff/pump5.toml -v -j 6` | the whole pump5 run: sculpt_stage through DRC, LVS and extraction, the stage bench at 9 PVT points at 2 and at 8 MHz (18 runs, about 0.7 core-minutes each), and two faults | 766 s | 149 s | part of the 90 core-minutes of the whole run |
| `.ci/run` on a fresh clone of a5e07aa, empty HOME | unit tests (351), guard-ring and capm checks, both configurations whole with the three inverter chains in the gallery, on 8 cores | 14.8 min | 4.3 min | 60 minutes |
| `taskset -c 0,1 .ci/run` on a fresh clone, empty HOME | unit tests, guard-ring and capm checks, both configurations whole, on 2 cores | 750 s | 402 s | 60 minutes |

The startup, osc and efficiency benches are not built yet, so their budgets (2.5, 0.5 and 10 core-minutes a run) are not measured.

## Clock study

These runs are outside CI. Each point of `osc.py` simulates the whole oscillator schematic from 0 V for 45 us, about 8 core-minutes, sixteen times the 0.5 core-minutes budgeted for an osc run, so the osc bench will need a shorter run.

| run | what it holds | CPU | wall |
| --- | --- | --- | --- |
| `python3 study/clock/osc.py --points thirteen --jobs 7 --json` | the whole start sequence at the nine PVT points and the four crossings | 106.7 min | 19.7 min |
| `python3 study/clock/osc.py --points thirteen --jobs 7 --vb 0.8 --json` | the run mode at the thirteen points with VB held at 0.80 V | 139.3 min | 23.1 min |
| `python3 study/clock/doubler.py --jobs 1` | the doubler alone, single and two-stage at ss and sf at -20 C, and its run-mode leakage at five points | 14.2 s | 14.3 s |

The crossing runs are the sf and fs points of the thirteen-point run (tables in `study/clock/README.md`). Their misses:

| point | result |
| --- | --- |
| sf -20 C | the start ring runs at 0.27 MHz and VB is at 0.47 V after 45 us, so RUN never rises |
| sf 85 C | the sequence completes (VB 0.797 V, 4.28 MHz, every rule holds), but the first whole pulse after RUN is only 0.30 of the settled one |
| fs -20 C | the sequence completes (VB 0.799 V, 4.62 MHz, every rule holds), and the first whole pulse is 0.85 of the settled one |
| fs 85 C | VB stays near 0.5 V, so RUN never rises |

## Block study

These runs are outside CI. Each joins the oscillator, the line drivers, five stages and the extra circuit on their schematics (tables in `study/block/README.md`). They ran on 2026-12-24 with up to thirteen runs sharing the machine's 8 cores, so the wall times below are above each run's CPU time. ngspice printed no CPU time for them.

| run | what it holds | wall |
| --- | --- | --- |
| `python3 study/block/block.py --mode running --points tt27 --loads 3e-6 --stop 30e-6 --preset 2.0 --passes 2 --tag _v2` | one efficiency point on the running clock, 30 us from a settled state, and likewise at 0.5, 1, 2, 3.5, 4, 5 and 6 uA and at ff and 85 C | 16 to 21 min each |
| `python3 study/block/block.py --mode running --points ss-20 --loads 1e-6 --stop 130e-6 --tag _v2` | the whole block from 0 V at ss and -20 C with 20 pF and 1 uA | 45 min |
| `python3 study/block/block.py --mode standin --points tt27 --loads 1e-6 --stop 30e-6 --vb 0.8 --preset 2.29 --passes 3 --tag _v2` | one efficiency point on the ideal 2.5 MHz stand-in clock, and likewise at 0.5, 2 and 4 uA and at ff and 85 C | 1 to 2 min each |
| `python3 study/block/block.py --mode standin --points ss-20 --loads 1e-6 --stop 130e-6 --vb 0.78 --tag _v2` | the stand-in from 0 V at ss and -20 C | 7 min |

A startup run of the signed-off block is budgeted at 2.5 core-minutes. The whole block from 0 V over 130 us took about eighteen times that here, so the startup bench needs a shorter run than a whole start sequence on transistor-level oscillator and drivers.
