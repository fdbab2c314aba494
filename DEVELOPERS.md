# Developer notes

## Locked specification

The block's limits are locked in the shared lock folder beside this repository. Copy them in, without the shared pending list, with

    rsync -rl --exclude pending ../shared/lock/ .

`signoff lock` compares the copy with the lock, and every `signoff run` does the same in its lock check. The limits file is never edited here. Our own rows go into `signoff/pump5.toml` beside the include, and they may only add bounds.

## Adding a cell

1. Write the primitive or block under `sculpt/` so that it takes its sizes as arguments and returns a klayout.db cell with labelled ports.
2. Add the cell and its sizes to `CELLS` in `sculpt/cells.py` and to `CELLS` in the Makefile.
3. Draw the schematic in `xschem/CELL.sch` with iopins in the port order of the layout.
4. List the cell in the configuration under `signoff/` and give each figure its row.
5. Remove the rows that the new cell closes from `signoff/pending`.

## Working on a cell

    make build/gds/sculpt_switch_pair.gds
    signoff run signoff/gallery.toml --only drc,lvs
    signoff sim signoff/gallery.toml ron --corner ss

Magic's device layouts are cached in `build/magic`, keyed by their parameters and Magic's version. `make clean` empties it.
