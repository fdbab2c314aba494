# SCULPT

SCULPT is a Python library of SKY130 layout primitives for low-voltage charge pumps, and the blocks built from them. The first block is a five-stage modified Pelliconi pump with threshold cancellation in every stage, clocked by a two-phase ring oscillator and running from a 0.45 V thermoelectric source. A candidate pump goes from parameters to a signed-off layout with one command.

Devices come from Magic's generators for nfet_01v8_lvt, pfet_01v8_lvt (L of 0.35 um or more) and cap_mim_m3_1. klayout.db places and wires them, and the matching schematics are xschem files under `xschem/`.

## Set-up

The main job builds every layout to `build/gds/CELL.gds` and every schematic netlist to `build/netlist/CELL.spice`:

    make

The tests run the unit tests, the project's own layout checks (guard rings and the kit rule capm.10) and `signoff run` on every configuration under `signoff/`:

    make test

## Tools

The project needs Magic, netgen, ngspice, xschem and KLayout with the SkyWater sky130A PDK under `PDK_ROOT` (default `/opt/pdk`), Python 3.10 or newer with the `klayout` package from PyPI, and `signoff`, the sign-off command. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

## Layout

| folder | contents |
| --- | --- |
| `sculpt/` | technology, Magic bridge, routing helpers, primitives, blocks and the project's own layout checks |
| `xschem/` | schematics, netlisted by `make` |
| `benches/` | ngspice testbenches |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, test cases and the planted faults |
| `doc/` | design review table, block notes and run records |

## Cells

| cell | contents | configuration |
| --- | --- | --- |
| `sculpt_switch_pair_smallest`, `sculpt_switch_pair`, `sculpt_switch_pair_largest` | cross-coupled NMOS switch pair in a p-well pocket inside deep n-well | `signoff/gallery.toml` |
| `sculpt_mim_array_smallest`, `sculpt_mim_array`, `sculpt_mim_array_largest` | cap_mim_m3_1 pump-capacitor array | `signoff/gallery.toml` |
| `sculpt_inverter_chain_smallest`, `sculpt_inverter_chain`, `sculpt_inverter_chain_largest` | tapered inverter chain, fanout and PMOS length set by arguments; the typical one drives a control line from VB | `signoff/gallery.toml` |
| `sculpt_stage` | one regular stage of the pump (pump lines at VIN, switches driven from control nodes at 2·VIN), described in `doc/stage.rst` | `signoff/pump5.toml` |

Three cells are schematics only so far, each netlisted by `make`: `sculpt_ring_osc`, the two-mode oscillator (`xschem/sculpt_ring_osc.sch`, described in `doc/clock.rst` and studied in `study/clock/`), and `sculpt_drivers`, the line drivers, with `sculpt_output_stage`, the output stage's extra circuit (`xschem/sculpt_drivers.sch` and `xschem/sculpt_output_stage.sch`, described in `doc/drivers.rst`). `study/block/` runs the whole block on these schematics and the stage's.
