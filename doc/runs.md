# Run records

CPU time is user plus system time of the whole command, read with `/usr/bin/time` on the development machine (8 cores) on 2026-12-24, with Magic's device cache already filled. The architecture's budgets are in core-minutes.

| run | what it holds | CPU | wall | budget |
| --- | --- | --- | --- | --- |
| `signoff run signoff/gallery.toml --only drc,lvs,pex -j 2` | DRC, LVS and extraction of the three switch-pair and the three MIM-array cells | 17.9 s | 11.8 s | 15 core-minutes for every cell |
| `signoff run signoff/gallery.toml --only spec -j 2` | the ron bench at 9 PVT points and the mim bench at tt, with extraction | 8.7 s | 6.8 s | none set |
| `signoff run signoff/gallery.toml --only faults -j 2` | the two pocket-ring faults, each rebuilt in a copy | 21.0 s | 10.8 s | part of the 90 core-minutes of the whole run |
| `signoff sim signoff/pump5.toml stage --schematic -j 2` | the stage bench at 9 PVT points on the schematic of sculpt_stage | 74.8 s | 41.1 s | about 1 core-minute a PVT point |
| `signoff run signoff/gallery.toml -v -j 2` | the whole gallery run: six cells, the ron and mim benches and three faults | 39.6 s | 23.0 s | part of the 90 core-minutes of the whole run |
| `signoff run signoff/pump5.toml -v -j 2` | the whole pump5 run: sculpt_stage through DRC, LVS and extraction, the stage bench at 9 PVT points and two faults | 120.4 s | 61.0 s | about 1 core-minute a PVT point for the stage bench |
| `.ci/run` on a fresh clone, empty HOME | unit tests, guard-ring and capm checks, both configurations whole | 200.4 s | 96 s | 60 minutes |

The startup, osc and efficiency benches are not built yet, so their budgets (2.5, 0.5 and 10 core-minutes a run) are not measured.
