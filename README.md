# joulatch

An open standard-cell library for SKY130 (sky130A) for research on single-phase energy-recovering
clocks: sub-volt power-clocked flip-flops (pterf on a sine power-clock), later against the pass-gate
dffpg and the sense-stage dffdk, keeper domino gates and the row cells a block needs, all compared
after extraction. The mission and every limit are the joulatch specification's (in the shared
references, with the two papers it rests on).

## On a fresh machine

build: `make -j"$(nproc)"`

test: `make -j"$(nproc)" test`

The first builds every cell's views into `build/` (schematic netlists, layouts and GDS, LEF,
extracted netlists, the gates' reports, Liberty per corner, Verilog, datasheets, the routed block);
the second builds what is missing and runs `tclsh tests/run.tcl`, which ends with
`N passed, N failed` and prints the unmet list (`UNMET.md`). `.ci/run` installs the Debian packages
the flow calls, checks the machine's EDA tools and the kit (`$PDK_ROOT/sky130A`), and runs these two
lines as written here.

## Layout of the project

- `tech/template.tcl`: the one table: row, site, tracks, rails, wells, taps, devices, supplies,
  corners with their RC corners, the specification's limits, the block, and one row per cell.
- `cells/NAME/`: every view of a cell: xschem schematic and symbol, the Magic Tcl that draws it,
  `.mag`, LEF, Verilog with specify, datasheet. `lib/`: Liberty, one file per corner.
- `flow/`: one Tcl file per sign-off step, each runnable on one cell (`make drc-pterf_1`,
  `tclsh flow/drc.tcl pterf_1`); see `FLOW.md`.
- `tests/`: `run.tcl` and `t_*.tcl`; project-written inputs in `tests/cases/`, files taken from
  elsewhere in `tests/fixtures/`.
- `UNMET.md`: the unmet list.

## Tools

Every tool the specification names is served here, so none is replaced: Magic 8.3.629, netgen
1.5.321, ngspice 45, xschem 3.4.7, KLayout 0.30.8 with the kit's deck `sky130A_mr.drc`, OpenROAD and
OpenSTA, Icarus Verilog 13, tclsh 8.6 with tcllib, all as installed on the machine, and gnuplot
(Debian's gnuplot-nox, installed by `.ci/run`) for the datasheets' plots (versions read
with each tool's version flag on 2026-12-17); sky130A from `$PDK_ROOT`.

## Where things stand

The unmet list (`UNMET.md`) names every cell, row, fault and figure of the specification not yet
built or met. Built: pterf_1, tap_1 and fill_1 through every sign-off step, Liberty for tt and ss
(timing, and power: leakage per state and internal energy per PCLK transition), pterf_1's
acceptance session (energy per cycle with returned charge counted, leakage, D-Q delay against
frequency, each checked against an independent re-simulation), its minimum working supply at tt,
and the routed two-flop block `pterf_chain`. Each cell's datasheet (`cells/NAME/datasheet.md`) names
the runs its figures come from.
