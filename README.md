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
built or met. Built: pterf_1 (on the sine power-clock), dffpg_1 (the pass-gate master-slave flop on a
square clock), tap_1 and fill_1 through every sign-off step; Liberty for tt and ss (timing, and
power: leakage per state and internal energy per clock transition; dffpg_1's clock index reaches the
specification's 100 ns ramp); each flop's acceptance session (energy per cycle with returned charge
counted, leakage, D-Q delay against frequency; for dffpg_1 its clock from a bench CMOS driver, the
crossover against the clock's ramp up to 100 ns, the ideal-source figure and the same flop on the
sine), each checked against an independent re-simulation; the minimum working supply at tt; the
damaged copies of the specification's fixed list, run on both flops; and the routed block
`pterf_chain`, which holds a pterf_1 chain on an unbuffered forked PCLK and a dffpg_1 chain on a
square CLK. Each cell's datasheet (`cells/NAME/datasheet.md`) names the runs its figures come from.

The comparison of the flops (use case 1) is `build/compare.rpt`, made by `make compare`
(`tclsh flow/compare.tcl`) and printed by the test runner. From `make -j8` on 2026-12-17, on the tree
of the commit that adds this table (extracted netlists), at 5 MHz, fJ per clock cycle:

| | pterf_1 tt 0.5 V | dffpg_1 tt 0.5 V | pterf_1 ss 0.6 V | dffpg_1 ss 0.6 V |
|---|---|---|---|---|
| D-Q delay, D at the setup, rise / fall (ns) | 38.9 / 52.1 | 41.8 / 32.5 | 43.6 / 92.6 | 71.3 / 58.4 |
| idle, D held 0 / 1 | 0.407 / 0.436 | 4.377 / 4.377 | 0.286 / 0.332 | 6.194 / 6.197 |
| active | 4.267 | 8.347 | 6.885 | 11.96 |
| active, clock part / VPWR part | 0.906 / 3.360 | 2.492 / 5.855 | 2.264 / 4.621 | 3.873 / 8.090 |
| greatest leakage (nW) | 1.207 | 2.122 | 0.0062 | 0.0056 |
| least working supply at tt, D a quarter period early / at the setup (V) | 0.42 / 0.49 | 0.43 / 0.47 | not searched | not searched |
| area (um2), devices | 33.57, 16 | 31.97, 22 | | |

pterf_1's clock part is the sine source's net energy with returned charge counted; dffpg_1's is the
bench driver's supply less an identical unloaded chain.
