# Run records

CPU time is user plus system time of the whole command, read with `/usr/bin/time` on the development machine (8 cores) on 2026-12-24, with Magic's device cache already filled. The architecture's budgets are in core-minutes.

| run | what it holds | CPU | wall | budget |
| --- | --- | --- | --- | --- |
| `signoff run signoff/gallery.toml --only drc,lvs,pex` | DRC, LVS and extraction of the three switch-pair cells | 9.5 s | 5.8 s | 15 core-minutes for every cell |
| `signoff run signoff/gallery.toml --only spec` | the ron bench at 9 PVT points, with extraction | 5.9 s | 3.0 s | none set |
| `signoff run signoff/gallery.toml --only faults` | the two pocket-ring faults, each rebuilt in a copy | 10.2 s | 5.0 s | part of the 90 core-minutes of the whole run |
| `.ci/run` on a fresh clone, empty HOME | unit tests, guard-ring check, both configurations whole | | 23 s | 60 minutes |

The startup, osc and efficiency benches are not built yet, so their budgets (2.5, 0.5 and 10 core-minutes a run) are not measured.
