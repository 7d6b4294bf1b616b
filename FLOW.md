# Flow conventions (for the developers of joulatch)

- The table: `tech/template.tcl` (`T key ...`, `Tcorner tt vdd`, `Troot`). Every number of the
  template is read from it; no script writes one again. Cell rows: `T cell NAME` (kind, ports in
  .subckt order, clock, data, out).
- Common procs: `flow/common.tcl` (`pdk_root`, `pdk_tech`, `bdir CELL`, `need_tool`,
  `run_logged LOG cmd...`, `run_magic LOG SCRIPT key val ...` (values reach Magic as env
  JOULATCH_KEY, plus JOULATCH_ROOT), `slurp`, `spit`, `gate_end NAME OK LINES`, `gate NAME BODY`, `rects_cover RECTS X1 Y1 X2 Y2`).
  The tool-side scripts share theirs the same way: `flow/magic/session.tcl` (error tag and
  JOULATCH_* values), `flow/klayout/gdsutil.py` (error exit, -rd values, layers),
  `flow/openroad/open.tcl` (template, plan and LEF of the block).
- One Tcl file per sign-off step, run in tclsh as `tclsh flow/STEP.tcl CELL ?CORNER?`, writing to
  `build/CELL/`. A step that is a gate prints what it measured and `GATE name: PASS|FAIL`, exits 1
  on a miss, and fails (never passes) when it cannot run. Scripts that run inside a tool
  (Magic, netgen, openroad, klayout) live in `flow/magic/`, `flow/netgen/`, `flow/openroad/`,
  `flow/klayout/`.
- Flops and their clock: a flop row's `clocking` is `sine` (pterf: the power-clock, a sine biased
  at half the supply) or `square` (dffpg: a trapezoid from 0 to VDD). Every bench names its clock
  node PCLK whatever the pin (`sp_node`), and both clocks cross 50 % rising at `sp_ref` (a quarter
  period into each cycle), so D is placed the same way for both. `flow/spice.tcl` writes the
  clock source of a case (`sp_clk_src`, `sp_clk_alter`); `flow/char.tcl` gives the char index
  (`char_index CELL`: a sine's transitions follow the frequency, a square's are T square slews
  and the specification's slowest ramp, all at T pclk f_min, `char_freq`) and the
  re-simulation's own clock (`rs_clk_line`). A new clocking adds its case to these procs.
- A row with no logic may name `dc {place {CELLS} drive {NET {INDEX LABEL} ..} probes {NAME {INDEX
  LABEL RAIL} ..}}` (tap_1, fill_1): `tclsh flow/extract.tcl dc CELL CORNER` has Magic place CELLS
  side by side (`flow/magic/place.tcl`), label the drive and probe points as ports and extract the
  placement with the corner's style (C only); `tclsh flow/sim.tcl CELL CORNER` is then its stated
  DC test, an ngspice `op` with each probe pulled toward the other rail through `T dc pull` and
  held within `T dc tol` x VDD of its RAIL. A new cell with no logic adds such an entry, not a step.
- A sine-clocked row may name `alt square` and `hold {NODE SEGMENT ..}` (dffdk_1): its acceptance
  session then also runs the energy pattern, in a run of its own beside it (`alt_CORNER.sp`), on an
  instance clocked by the square session's driver at `T pclk f_min` and `f_nominal` (with its
  clock-to-Q), and its verdict asks that the row's own clocking give the lower energy in every
  segment there and that each named precharged node, at the end of each high half-period, stay
  above (1 - `T char settle_frac`) VDD at `f_min` while D holds it precharged
  (`en_alt`, `en_hold` in `flow/energy.tcl`; re-simulated and compared by check-energy, `ce_alt_hold`).
- Words: `tests/t_words.tcl` reads every file `git ls-files` lists (text files; one holding a NUL
  byte is named, not read) and fails naming FILE:LINE for wording that credits the work to anyone
  but what was run or read, also when it is broken over a line end. Its patterns are in that file,
  each written with one letter in brackets so that the file does not match itself. Describe inputs
  by what they are and where they come from: "inputs written in the test", "a bisection trace
  stated in the test", "values written here from the specification". A file of tests/fixtures/
  taken from elsewhere is not edited: its line is listed in UNMET.md as a `words` row instead.
- Scripts locate everything from their own path (`Troot`), so a test can copy the tree
  (`tech flow cells lib` and the needed `build/CELL`) to a scratch folder, apply a patch from
  `tests/cases/`, and run the copy's step there.

| step | script | inputs | outputs in build/CELL |
|---|---|---|---|
| netlist | flow/netlist.tcl | cells/C/C.sch, C.sym | C.spice (xschem, LVS netlist) and C.cdl (the CDL: the same xschem run with uppercase_subckt, its sch_path line relative to the tree, its device lines X calls of the kit's sky130_fd_pr__ subcircuits as in C.spice; read back against the row's ports in order, *.PININFO directions from the row (supply nets B, the out pin O, other ports I) and C.spice's instances, models, W, L, nf, m and terminals); `tclsh flow/netlist.tcl check-cdl ?C..?`: cells/C/C.cdl equal to it line for line (tests/t_gates.tcl view_cdl_C) |
| layout | flow/layout.tcl | cells/C/C.tcl (Magic draw) | C.mag, C.gds, C.lef |
| drc | flow/drc.tcl | C.gds, tap_1, fill_1 | drc.rpt (the placements of C the library makes at the template's tap pitch, `pitch_arrangements`: C between two taps; three rows of tap \| gap \| tap \| gap \| tap, the taps `T tap pitch` apart centre to centre as the block fixes them, a gap as many copies of C as fit, abutted, and fill_1 in the sites left, the second gap's copies mirrored in x, the middle row mirrored about x; a C wider than the gap fails; the report prints the rows it built) |
| kdrc | flow/kdrc.tcl | same layouts (drc's `pitch_arrangements`, written by flow/klayout/arrange.py) | kdrc.rpt, *.lyrdb |
| extract | flow/extract.tcl | C.mag | C.lvs.spice, C.pex_CORNER.spice |
| lvs | flow/lvs.tcl | C.lvs.spice, C.spice | lvs.rpt |
| sim | flow/sim.tcl | C.pex_CORNER.spice, C.v | sim_CORNER.rpt |
| char | flow/char.tcl | C.pex_CORNER.spice | char_CORNER.dict |
| resim, arc | flow/char.tcl -resim, flow/writers.tcl check-arc | C.pex_CORNER.spice, lib/ | resim_CORNER.dict, arc_CORNER.rpt |
| energy | flow/energy.tcl | C.pex_CORNER.spice, char_CORNER.dict | energy_CORNER.dict, energy_CORNER.rpt (D-Q sweep, energy per cycle, leakage; a square-clocked flop: its clock from the bench's CMOS driver, the crossover against the clock's ramp, the ideal-source figure and the same flop on the sine clock) |
| eresim, echeck | flow/energy.tcl -resim, flow/writers.tcl check-energy | energy_CORNER.dict, lib/ | eresim_CORNER.dict, echeck_CORNER.rpt |
| vmin | flow/sim.tcl vmin | C.pex_tt.spice, char_tt.dict, C.v | vmin_tt.rpt (first corner only; D at the datasheet setup and at the PCLK trough) |
| vmin-check | flow/sim.tcl vmin-check | vmin_tt.rpt, C.pex_tt.spice | vmincheck_tt.rpt (a bench of its own at each figure and one step below) |
| sweep | flow/sim.tcl sweep ?CELL ...? (`make sweep`, not in CI) | each named flop's C.pex_tt.spice (default every flop) | sweep.rpt of each (first corner only: captures and clock-to-Q at each supply of `T supply sweep`, at f_nominal and f_min, D at the trough; the least working supply read back from its rows; the paper's minimum-supply claim recomputed from the rows of every flop of the run, each pair of `vmin_sides` compared or named not compared with why: `sweep_claims`) |
| compare | flow/compare.tcl | every flop's energy_CORNER.dict, vmin_tt.rpt, LEF, netlist | build/compare.rpt (the flops side by side; the paper's claims recomputed, not gated; the README's tables) |
| readme | flow/compare.tcl readme ?README? ?REPORT? | README.md, build/compare.rpt | its verdict only: every entry of the README's comparison tables against the report's README tables, within the entry's printed rounding, and no figure outside the tables (run by tests/t_compare.tcl) |
| reference | flow/reference.tcl (`rerun`: its 1.8 V arcs alone, no dict) | the kit's GDS and SPICE library ($PDK_ROOT), the template's `reference` block | build/reference/REF.dict, REF.rpt, REF the kit's sky130_fd_sc_hd__dfxtp_1, never in the library: extracted from a copy of the kit's GDS under build/reference (extract_main), run by the flops' benches (char, energy, vmin procs) at 1.8 V tt 25 C and at tt 0.5 V; a reference row for the comparison |
| writers | flow/writers.tcl | char_*.dict, energy_*.dict, vmin_tt.rpt | build/lib/joulatch_CORNER.lib, C.v, datasheet.md, dq.svg, energy.svg (gnuplot) |
| xor | flow/xor.tcl | C.gds, kit hd GDS | xor.rpt |
| block | flow/block.tcl | cells' LEF, .mag, netlists | build/pterf_chain/ (the chains of T block chains, each on a clock of its own: netlist, SDC, DEF, SPEF, merged GDS, LVS netlists) |
| sta | flow/sta.tcl | routed block, SDC, Liberty per corner | build/pterf_chain/sta.log |

Committed views (`cells/C/C.mag`, `C.lef`, `C.cdl`, `C.v`, `datasheet.md`, `lib/*.lib`) are copies of the
build's, refreshed by `make views`; tests compare each with the regenerated one: the .mag line by line
but Magic's save time (`tests/t_gates.tcl` view_mag), the CDL byte for byte (`flow/netlist.tcl check-cdl`), LEF after normalising blanks and comments
(`flow/writers.tcl check-lef`), Liberty group by group and figure by figure (`check-lib`), the Verilog's
specify figures against the Liberty (`check-verilog`), and each datasheet line by line (`check-datasheet`,
`tests/t_datasheet.tcl`). A datasheet's run records (dates, the md5 of a netlist, the commit; its writer's
`datasheet_run_records`) are told apart and counted, not compared; the rest of each line must have the
same words, and each figure must agree within `fig::limit` of `flow/figures.tcl`: the greater of its
printed rounding, `limit liberty_rel` of the regenerated figure, and check-lib's absolute limit for its
kind (time `limit liberty_abs`, capacitance `liberty cap_abs`, energy `energy abs`, leakage
`energy leak_abs`) where its unit, printed after it or at the end of its column's header, names one. The
README's comparison tables are held to the same rule against `build/compare.rpt` (`compare.tcl readme`).

pterf_1 device names (schematic instance names, read by the layout script from the netlist):
XI1P/XI1N input inverter D->db; XNF (xf, gate D) and XNT (xt, gate db) pull-downs to VGND;
XPT (PCLK->xt, gate xf) and XPF (PCLK->xf, gate xt) cross-coupled PMOS; NOR latch
qn = NOR(xt, qi): XL1PA/XL1PB series PMOS, XL1NA/XL1NB parallel NMOS; qi = NOR(xf, qn):
XL2PA/XL2PB, XL2NA/XL2NB; output inverter XO1P/XO1N qn->Q.
