# joulatch

An open standard-cell library for SKY130 (sky130A) for research on single-phase energy-recovering
clocks: sub-volt power-clocked flip-flops (pterf on a sine power-clock), later against the pass-gate
dffpg and the sense-stage dffdk, keeper domino gates and the row cells a block needs, all compared
after extraction. The mission and every limit are the joulatch specification's (in the shared
references, with the two papers it rests on).

## On a fresh machine

build: `make -j"$(nproc)"`

test: `make -j"$(nproc)" test`

The first builds every cell's views into `build/` (schematic netlists and CDL, layouts and GDS, LEF,
extracted netlists, the gates' reports, Liberty per corner, Verilog, datasheets, the routed block);
the second builds what is missing and runs `tclsh tests/run.tcl`, which ends with
`N passed, N failed` and prints the unmet list (`UNMET.md`). `.ci/run` installs the Debian packages
the flow calls, checks the machine's EDA tools and the kit (`$PDK_ROOT/sky130A`), and runs these two
lines as written here.

## Layout of the project

- `tech/template.tcl`: the one table: row, site, tracks, rails, wells, taps, devices, supplies,
  corners with their RC corners, the specification's limits, the block, and one row per cell.
- `cells/NAME/`: every view of a cell: xschem schematic and symbol, the CDL exported from the
  schematic by xschem (`NAME.cdl`), the Magic Tcl that draws it, `.mag`, LEF, Verilog with specify,
  datasheet. `lib/`: Liberty, one file per corner.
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
bench's square clock) — and tap_1 and fill_1, through every sign-off step, their simulation step
being the specification's stated DC test for cells with no logic: ngspice `op` at tt and ss on the
Magic-extracted placement of the row's `dc` entry (fill_1 | tap_1 | fill_1 for the tap's well ties,
tap_1 | fill_1 | fill_1 for the filler's rails and wells), each probe pulled toward the other rail
and held within the template's `dc tol` of VDD (`tclsh flow/sim.tcl tap_1 tt`, build/CELL/sim_CORNER.rpt).
That extraction holds no well or rail resistance (C only), so the test checks the extracted
connections, not a resistance (UNMET.md); Liberty for tt and ss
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
come from; `tclsh flow/writers.tcl check-datasheet` (run by `tests/t_datasheet.tcl`) compares every
line and figure of it with the datasheet the build writes, within the limits FLOW.md states for
committed views, and tells the run records (dates, md5 of netlists, commit) apart without comparing them.

The supply sweep (`make sweep`: the build, then `tclsh flow/sim.tcl sweep`; not run in CI) runs each
flop on its extracted netlist at tt only (ss is not swept), at each supply of the template's
`supply sweep` (0.4 to 0.9 V in 0.1 V steps) at 5 MHz and at 1 MHz, D a quarter period before the
clock, and writes build/CELL/sweep.rpt: captures and clock-to-Q per supply, the least supply at
which both frequencies captured (read back from its rows), and the paper's "minimum supply no worse
than conventional" recomputed from the rows of that run for each pair the comparison report holds
(pterf_1 against dffpg_1 and against dffdk_1). A pair with a flop that the run did not sweep, whose
sweep stopped, that captured at no supply or whose rows are garbled gets a line saying that it was
not compared and why; the kit's flop is not swept. Its least supplies are known to one step only,
so equal figures decide nothing: in `make -k -j3 sweep` of 2026-12-18 (commit 8010cd6, tt) pterf_1,
dffpg_1 and dffdk_1 each first captured at both frequencies at 0.5 V (each missed at 5 MHz at
0.4 V), so the sweep reports both pairs equal on its steps and not decided. The comparison report of
the same build holds the finer figures of the minimum working supply search (0.01 V steps) against
each other.

The specification's planted fault (use case 1: the pterf pull-down narrowed below the cross-coupled
PMOS; capture must fail at ss) is run by `tests/t_fault.tcl` on three narrowed copies of pterf_1,
each drawn, extracted, LVS-checked and checked by the layout gate (Magic DRC and the kit's KLayout
deck, in the placements the library makes at the template's tap pitch) with the flow's own steps,
with the bench of case c-1 at ss (`tests/fixtures/c-1`: D from an ideal source at each PCLK trough,
24 bits, Q read at the next trough, 1 and 5 MHz) on the extracted ss netlist; the healthy cell
captures every bit there (`tclsh tests/run.tcl -j 3 fault`, ss, 2026-12-18):
- XNT and XNF narrowed in width alone, from 0.9/0.5 to 0.42/0.5 (0.42 um is the least width the
  kit's nfet_01v8_lvt models cover; W/L 0.84 against the PMOS's 1.2): capture does not fail at ss.
  Every bit is captured at 1 and at 5 MHz; what moves is the setup of a rising D at 5 MHz, by
  +2.8 ns (`fault_pulldown_narrow_setup_score`).
- Narrowed further, to 0.42/2.5 (W/L 0.168, 29 sites wide): capture fails at ss at 5 MHz, the
  library's nominal frequency (15 of 24 bits wrong), and not at 1 MHz (every bit captured).
- To 0.42/3 (W/L 0.14; case c-4, `tests/fixtures/c-4`): the cell is 14.88 um (31 sites), as wide
  as dffdk_1. The template's tap pitch (16.32 um, 34 sites centre to centre) leaves 32 sites
  between two taps, so the library places it as the routed block places dffdk_1, one copy and a
  fill_1 between two taps. In that placement (tap_1 | copy | fill_1 | tap_1 | copy mirrored in
  x | fill_1 | tap_1, three rows, the middle one mirrored about the shared rail) and between two
  abutted taps, Magic DRC finds 0 error boxes and the KLayout deck 0 items
  (`fault_pulldown_narrow_l3_c4_placement`). Capture fails at ss at 1 MHz (6 of 24 bits wrong) and
  at 5 MHz (21 of 24).

So the planted fault is caught at ss at both 1 and 5 MHz by the L = 3 um copy, a cell the library
places at its tap pitch. The W-only copy at both frequencies and the L = 2.5 um copy at 1 MHz
capture every bit; those three cases are listed misses in `UNMET.md`.

The comparison of the flops (use case 1) is `build/compare.rpt`, made by `make compare`
(`tclsh flow/compare.tcl`) and printed by the test runner. The tables below are the report's README
tables as they stand, from `make -j8 all` of 2026-12-18 on the tree of the commit that adds them
(extracted netlists): each flop at 5 MHz, the kit's flop at 100 MHz, energies in fJ per clock cycle.
Every energy includes charging the Q load of the energy bench (the template's `energy load`) from
VPWR through the cell's output stage: C V^2 per rising Q, half stored in the load and half spent in
the output PMOS. The row "of active: charging the ... Q load" gives that part of active: VPWR times
the charge into the load while Q lies between the rails, measured in the same session and
re-simulated apart. Active less that row is the cell's active energy without its load. The cases
`energy_load_part_*` of `tests/t_energy.tcl` run the re-simulation's bench again with no load on Q
(each flop at tt, pterf_1 also at ss): active VPWR must fall by the load row within a tenth of it,
and the row must lie within a tenth of C V^2 / 2 per cycle.
`tclsh flow/compare.tcl readme` (run by `tests/t_compare.tcl`) compares every entry with the
report, so an entry the build no longer gives fails the tests. An entry agrees within the greater of
the rounding it prints and the specification's limit for a committed Liberty figure against the
regenerated one (`limit liberty_rel`): two builds of one tree differ in the last printed digits of
these entries, because Magic writes an extracted netlist's parasitic capacitors in another order
from run to run (and, for the kit's cell, some of them on other nets), so the rounding alone would
fail a correct table on a rebuild (clean-clone builds of 2026-12-18; see `flow/compare.tcl`).

|  | dffdk_1 tt 0.5 V | dffpg_1 tt 0.5 V | pterf_1 tt 0.5 V | dffdk_1 ss 0.6 V | dffpg_1 ss 0.6 V | pterf_1 ss 0.6 V | sky130_fd_sc_hd__dfxtp_1 (kit) tt 1.8 V |
| --- | --- | --- | --- | --- | --- | --- | --- |
| D-Q delay, D at the setup, rise / fall (ns) | 65.53 / 83.22 | 41.75 / 32.48 | 38.91 / 52.06 | 142.9 / 163.7 | 71.27 / 58.37 | 43.55 / 92.62 | 0.409 / 0.4382 |
| D-Q / T (greater edge) | 0.416 | 0.209 | 0.260 | 0.819 | 0.356 | 0.463 | 0.044 |
| clock-to-Q, rise / fall (ns) | 80.78 / 85.99 | 24.71 / 20.86 | 42.29 / 50.45 | 108.4 / 126.2 | 43.02 / 29.8 | 61.54 / 97.26 | 0.3062 / 0.2948 |
| highest sweep frequency that captured (MHz) | 5 | 20 | 20 | 5 | 10 | 7 | 100 |
| idle, D held 0 / 1 | 4.847 / 4.827 | 4.377 / 4.377 | 0.4066 / 0.4359 | 6.973 / 6.975 | 6.195 / 6.195 | 0.2859 / 0.3323 | 39.69 / 39.68 |
| active | 8.076 | 8.344 | 4.263 | 11.51 | 11.96 | 6.883 | 82.57 |
| of active: charging the 5 fF Q load (VPWR x its charge) | 0.6234 | 0.6269 | 0.6257 | 0.9029 | 0.9084 | 0.9026 | 8.201 |
| active, clock part / VPWR part | 0.1098 / 7.966 | 2.493 / 5.851 | 0.9063 / 3.357 | 0.2859 / 11.22 | 3.873 / 8.09 | 2.264 / 4.619 | 4.954 / 77.61 |
| greatest leakage (nW) | 2.131 | 2.122 | 1.207 | 0.01613 | 0.005559 | 0.006165 | 0.06229 |
| least working supply at tt, D a quarter period early (V) | 0.49 | 0.43 | 0.42 | not searched | not searched | not searched | 0.64 (its own benches, 1 MHz) |
| area (um2), devices | 49.55, 27 | 31.97, 22 | 33.57, 16 |  |  |  | 20.02, 24 |

pterf_1's and dffdk_1's clock part is the sine source's net energy with returned charge counted;
dffpg_1's and the kit flop's is the bench driver's supply less an identical unloaded chain. The
kit's flop at the joulatch flops' supply, at the highest frequency of its grid that captured, and on
an ideal square clock source:

|  | sky130_fd_sc_hd__dfxtp_1 (kit) tt 0.5 V at 70 kHz, the highest of its grid that captured | sky130_fd_sc_hd__dfxtp_1 (kit) tt 1.8 V, ideal square clock source at 100 MHz |
| --- | --- | --- |
| D-Q delay, D at the setup, rise / fall (ns) | 5971 / 7109 | not run |
| clock-to-Q, rise / fall (ns) | 4377 / 3958 | not run |
| idle, D held 0 / 1 | 2.941 / 2.944 | 35.5 / 35.42 |
| active | 5.848 | 78.34 |
| of active: charging the 5 fF Q load (VPWR x its charge) | 0.6257 | 8.22 |

The kit flop's energies on the ideal square source lie under the figures issue 7 gives as known
ground; the cause was not found (finer steps, other clock edges and the kit's own pre-layout netlist
were tried; see `build/reference/sky130_fd_sc_hd__dfxtp_1.rpt`).
