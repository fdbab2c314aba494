# Run records

CPU time is user plus system time of the whole command, read with `time` on the development machine (8 cores) on 2026-12-24, with Magic's device cache already filled except in the clean-clone run. The architecture's budgets are in core-minutes.

| run | what it holds | CPU | wall | budget |
| --- | --- | --- | --- | --- |
| `signoff run signoff/gallery.toml --only drc,lvs,pex -j 2` | DRC, LVS and extraction of the three switch-pair and the three MIM-array cells | 17.9 s | 11.8 s | 15 core-minutes for every cell |
| `signoff run signoff/gallery.toml --only spec -j 2` | the ron bench at 9 PVT points and the mim bench at tt, with extraction | 8.7 s | 6.8 s | none set |
| `signoff run signoff/gallery.toml --only faults -j 2` | the two pocket-ring faults, each rebuilt in a copy | 21.0 s | 10.8 s | part of the 90 core-minutes of the whole run |
| `signoff run signoff/gallery.toml -j 4` | the whole gallery run: six cells, the ron and mim benches and three faults | 48.6 s | 24.8 s | part of the 90 core-minutes of the whole run |
| `signoff run signoff/pump5.toml -v -j 6` | the whole pump5 run: sculpt_stage through DRC, LVS and extraction, the stage bench at 9 PVT points at 2 and at 8 MHz (18 runs, about 0.7 core-minutes each), and two faults | 766 s | 149 s | part of the 90 core-minutes of the whole run |
| `taskset -c 0,1 .ci/run` on a fresh clone, empty HOME | unit tests, guard-ring and capm checks, both configurations whole, on 2 cores | 750 s | 402 s | 60 minutes |

The startup, osc and efficiency benches are not built yet, so their budgets (2.5, 0.5 and 10 core-minutes a run) are not measured.
