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
built or met. Built: the three flops of use case 1 — pterf_1 (on the sine power-clock), dffpg_1 (the
pass-gate master-slave flop on a square clock) and dffdk_1 (a precharged sense stage with weak
keepers into pterf's NOR latch, on the sine, which gave it the lower energy per cycle than the
bench's square clock) — and tap_1 and fill_1, through every sign-off step; Liberty for tt and ss
(timing, and power: leakage per state and internal energy per clock transition; dffpg_1's clock index
reaches the specification's 100 ns ramp); each flop's acceptance session (energy per cycle with
returned charge counted, leakage, D-Q delay against frequency; for dffpg_1 its clock from a bench
CMOS driver, the crossover against the clock's ramp up to 100 ns, the ideal-source figure and the
same flop on the sine; for dffdk_1 the same flop on the bench's square clock and its keepers' hold),
each checked against an independent re-simulation; the minimum working supply at tt; the damaged
copies of the specification's fixed list, run on all three flops; the kit's sky130_fd_sc_hd__dfxtp_1
as a reference row (`make reference`: extracted from a copy of the kit's GDS and run by the same
benches at 1.8 V and at 0.5 V; never part of the library); and the routed block `pterf_chain`, which
holds a pterf_1 chain on an unbuffered forked PCLK, a dffpg_1 chain on a square CLK and a dffdk_1
chain on a sine CLK_dk. Each cell's datasheet (`cells/NAME/datasheet.md`) names the runs its figures
come from.

The comparison of the flops (use case 1) is `build/compare.rpt`, made by `make compare`
(`tclsh flow/compare.tcl`) and printed by the test runner. From `make -k -j6 all` (on cores 2-7) of 2026-12-18
(energy sessions and the reference's run, 01:45-01:54 UTC) on the tree of the commit that adds this
table (extracted netlists), at 5 MHz (the reference at 100 MHz), fJ per clock cycle:

| | pterf_1 tt 0.5 V | dffpg_1 tt 0.5 V | dffdk_1 tt 0.5 V | pterf_1 ss 0.6 V | dffpg_1 ss 0.6 V | dffdk_1 ss 0.6 V | dfxtp_1 (kit) tt 1.8 V |
|---|---|---|---|---|---|---|---|
| D-Q delay, D at the setup, rise / fall (ns) | 38.9 / 52.1 | 41.8 / 32.5 | 65.5 / 83.2 | 43.6 / 92.6 | 71.3 / 58.4 | 142.9 / 163.7 | 0.409 / 0.438 |
| D-Q / T (greater edge) | 0.260 | 0.209 | 0.416 | 0.463 | 0.356 | 0.819 | 0.044 |
| clock-to-Q, rise / fall (ns) | 42.3 / 50.5 | 24.7 / 20.9 | 80.8 / 86.0 | 61.5 / 97.3 | 43.0 / 29.8 | 108.4 / 126.2 | 0.306 / 0.295 |
| highest sweep frequency that captured (MHz) | 20 | 20 | 5 | 7 | 10 | 5 | (100 and below) |
| idle, D held 0 / 1 | 0.407 / 0.436 | 4.376 / 4.378 | 4.847 / 4.827 | 0.286 / 0.332 | 6.196 / 6.198 | 6.973 / 6.975 | 39.69 / 39.68 |
| active | 4.263 | 8.344 | 8.076 | 6.883 | 11.96 | 11.51 | 82.50 |
| active, clock part / VPWR part | 0.906 / 3.357 | 2.493 / 5.851 | 0.110 / 7.966 | 2.264 / 4.619 | 3.873 / 8.090 | 0.286 / 11.22 | 4.954 / 77.55 |
| greatest leakage (nW) | 1.207 | 2.122 | 2.131 | 0.0062 | 0.0056 | 0.0161 | 0.0623 |
| least working supply at tt, D a quarter period early (V) | 0.42 | 0.43 | 0.49 | not searched | not searched | not searched | 0.64 (at 1.8 V's benches, 1 MHz) |
| area (um2), devices | 33.57, 16 | 31.97, 22 | 49.55, 27 | | | | 20.02, 24 |

pterf_1's and dffdk_1's clock part is the sine source's net energy with returned charge counted;
dffpg_1's and the kit flop's is the bench driver's supply less an identical unloaded chain. The kit
flop at tt 0.5 V captures up to 70 kHz of its grid (20, 50, 70, 100, 200 kHz), with D-Q 5.97 / 7.11 us
and 5.85 fJ active there. Its energies on an ideal square source at 100 MHz (35.5 idle, 78.3 active)
lie 27-29 % under the figures issue 7 gives as known ground (49.8, 107); the cause was not found
(finer steps, other clock edges and the kit's own pre-layout netlist were tried; see
`build/reference/sky130_fd_sc_hd__dfxtp_1.rpt`). The kit's own Liberty
(`sky130_fd_sc_hd__tt_025C_1v80.lib`, read on 2026-12-17) gives its CLK pin 22.7 + 17.8 fJ of internal
energy per clock cycle at a 10 ps transition, against about 34.7 fJ here (the driver-clocked idle
energy less the driver's part).
