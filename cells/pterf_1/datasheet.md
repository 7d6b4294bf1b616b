# pterf_1

**Function.** Flip-flop of the joulatch library (pterf, an energy-recovering dynamic buffer driving a cross-coupled NOR set/reset latch).
A rising edge of PCLK captures D; Q = D captured
(Liberty: `ff (IQ, IQN)`, `clocked_on PCLK`, `next_state D`, `Q = IQ`). PCLK is meant to be a sine
biased at half the supply, from 1 to 5 MHz (the project's operating range).

## Ports

| port | direction | role |
|---|---|---|
| D | input | data in |
| PCLK | input | power-clock |
| Q | output | data out |
| VPWR | inout | supply |
| VGND | inout | ground |
| VPB | inout | n-well bias |
| VNB | inout | p-substrate bias |

## Size

10.080 x 3.330 um (33.57 um^2, 21 sites of 0.48 um),
read from build/pterf_1/pterf_1.lef (written by flow/layout.tcl).

## Devices

From the schematic netlist build/pterf_1/pterf_1.spice (xschem, flow/netlist.tcl): 16 devices.

| device | model | W (um) | L (um) | nf | m | terminals (d g s b) |
|---|---|---|---|---|---|---|
| XI1P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | db D VPWR VPB |
| XI1N | sky130_fd_pr__nfet_01v8_lvt | 0.9 | 0.5 | 1 | 1 | db D VGND VNB |
| XPT | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | xt xf PCLK VPB |
| XPF | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | xf xt PCLK VPB |
| XNT | sky130_fd_pr__nfet_01v8_lvt | 0.9 | 0.5 | 1 | 1 | xt db VGND VNB |
| XNF | sky130_fd_pr__nfet_01v8_lvt | 0.9 | 0.5 | 1 | 1 | xf D VGND VNB |
| XL1PA | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | l1 xt VPWR VPB |
| XL1PB | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | qn qi l1 VPB |
| XL1NA | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.5 | 2 | 1 | qn xt VGND VNB |
| XL1NB | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.5 | 1 | 1 | qn qi VGND VNB |
| XL2PA | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | l2 xf VPWR VPB |
| XL2PB | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | qi qn l2 VPB |
| XL2NA | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.5 | 2 | 1 | qi xf VGND VNB |
| XL2NB | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.5 | 1 | 1 | qi qn VGND VNB |
| XO1P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | Q qn VPWR VPB |
| XO1N | sky130_fd_pr__nfet_01v8_lvt | 0.9 | 0.5 | 1 | 1 | Q qn VGND VNB |

## Figures per corner

Point: PCLK transition 40.96 ns (a sine at 5 MHz, transition 0.2048 T), least table load; setup and hold
the greatest over both D edges and every D transition. Each figure names its run, listed below the table.

| figure | tt | ss |
|---|---|---|
| vdd | 0.5 V | 0.6 V |
| temp | 25 C, RC nom | -40 C, RC max |
| cap D | 5.799 fF [r1] | 5.904 fF [r2] |
| cap PCLK | 9.933 fF [r1] | 9.766 fF [r2] |
| PCLK->Q rise | 41.18 ns [r1] | 59.9 ns [r2] |
| PCLK->Q fall | 48.3 ns [r1] | 94.37 ns [r2] |
| Q rise transition | 2.887 ns [r1] | 3.28 ns [r2] |
| Q fall transition | 3.858 ns [r1] | 6.43 ns [r2] |
| setup (D) | 4.062 ns [r1] | -5.078 ns [r2] |
| hold (D) | 30.27 ns [r1] | 48.44 ns [r2] |
| highest characterised PCLK frequency (the sweep below goes further) | 5 MHz [r1] | 5 MHz [r2] |

Runs:

- [r1] tt: `tclsh flow/char.tcl pterf_1 tt` run 2026-12-18T20:52:45Z on pterf_1.pex_tt.spice (md5 122d2b1adc370e3fc33bb227be935542), wrote build/pterf_1/char_tt.dict; commit df9ccad when this datasheet was written
- [r2] ss: `tclsh flow/char.tcl pterf_1 ss` run 2026-12-18T20:52:43Z on pterf_1.pex_ss.spice (md5 b5d76364a2f02a41cb84a309a4d29130), wrote build/pterf_1/char_ss.dict; commit df9ccad when this datasheet was written

## Energy per cycle

fJ per PCLK cycle, integrated over whole periods as -v i on each source, so that charge returned to
PCLK counts against what it delivered (the pattern idle0 6 toggle 12 idle1 6 of the template, D through a bench
inverter on its own supply, Q loaded with 5 fF). idle: D held at 0 or 1; active: D toggling every
cycle. PCLK: net; delivered / returned: the integrals of the positive and negative part of PCLK's
power, with the returned fraction; VPWR: VPWR and the n-well, from one source. The cell's figures include charging the 5 fF Q load: it is charged from VPWR through the cell's
output stage, so total and VPWR hold C V^2 per rising Q (half stored in the load, half spent in the
output PMOS), about C V^2 / 2 per cycle when D toggles every cycle. Q load, active gives that part:
VPWR x the charge into the load while it charges. The D driver's supply is not part of the cell's
energy and is listed on its own (driver, active).

### tt (0.5 V, 25 C, RC nom) [e1]

| f (MHz) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | active PCLK (fJ) | active VPWR (fJ) | PCLK delivered (fJ) | PCLK returned (fJ) | returned | idle PCLK returned | driver, active (fJ) | Q load, active (fJ) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.234 | 1.254 | 4.920 | 0.686 | 4.235 | 1.407 | 0.722 | 51% | 72% | 1.091 | 0.626 | yes |
| 2 | 0.701 | 0.725 | 4.392 | 0.740 | 3.652 | 1.466 | 0.726 | 50% | 76% | 0.971 | 0.625 | yes |
| 5 | 0.407 | 0.436 | 4.263 | 0.906 | 3.357 | 1.604 | 0.698 | 44% | 76% | 0.900 | 0.626 | yes |
| 7 (outside the range) | 0.360 | 0.392 | 4.306 | 0.993 | 3.312 | 1.667 | 0.674 | 40% | 75% | 0.891 | 0.626 | yes |
| 10 (outside the range) | 0.332 | 0.366 | 4.394 | 1.110 | 3.284 | 1.739 | 0.629 | 36% | 73% | 0.886 | 0.629 | yes |
| 20 (outside the range) | 0.319 | 0.358 | 2.765 | 2.168 | 0.596 | 2.479 | 0.311 | 13% | 68% | 0.866 | 0.001 | no |

Leakage, PCLK held and D held (Q = D), nW: PCLK at its trough, D=0: 1.091; PCLK at its trough, D=1: 1.091; PCLK at its peak, D=0: 1.207; PCLK at its peak, D=1: 1.207; the greatest 1.207 nW [e1].

### ss (0.6 V, -40 C, RC max) [e2]

| f (MHz) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | active PCLK (fJ) | active VPWR (fJ) | PCLK delivered (fJ) | PCLK returned (fJ) | returned | idle PCLK returned | driver, active (fJ) | Q load, active (fJ) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.234 | 0.276 | 6.377 | 1.817 | 4.560 | 2.636 | 0.819 | 31% | 77% | 1.227 | 0.896 | yes |
| 2 | 0.257 | 0.302 | 6.606 | 2.005 | 4.601 | 2.761 | 0.755 | 27% | 74% | 1.227 | 0.889 | yes |
| 5 | 0.286 | 0.332 | 6.883 | 2.264 | 4.619 | 2.874 | 0.609 | 21% | 69% | 1.238 | 0.903 | yes |
| 7 (outside the range) | 0.294 | 0.340 | 6.973 | 2.350 | 4.623 | 2.854 | 0.504 | 18% | 67% | 1.239 | 0.905 | yes |
| 10 (outside the range) | 0.301 | 0.345 | 4.418 | 2.369 | 2.049 | 2.776 | 0.407 | 15% | 64% | 1.245 | 0.046 | no |
| 20 (outside the range) | 0.789 | 1.678 | 3.212 | 2.374 | 0.839 | 2.442 | 0.068 | 3% | 56% | 1.215 | 0.001 | no |

Leakage, PCLK held and D held (Q = D), nW: PCLK at its trough, D=0: 0.005198; PCLK at its trough, D=1: 0.006165; PCLK at its peak, D=0: 0.00298; PCLK at its peak, D=1: 0.003018; the greatest 0.006165 nW [e2].

Runs:

- [e1] tt: `tclsh flow/energy.tcl pterf_1 tt` run 2026-12-18T20:53:31Z on pterf_1.pex_tt.spice (md5 122d2b1adc370e3fc33bb227be935542), wrote build/pterf_1/energy_tt.dict; commit df9ccad when this datasheet was written
- [e2] ss: `tclsh flow/energy.tcl pterf_1 ss` run 2026-12-18T20:53:29Z on pterf_1.pex_ss.spice (md5 b5d76364a2f02a41cb84a309a4d29130), wrote build/pterf_1/energy_ss.dict; commit df9ccad when this datasheet was written

The paper's idle-energy claim ("A 225 MHz Resonant Clocked ASIC Chip", section 5: near-zero idle energy) is
printed, not gated, in each corner's report (build/pterf_1/energy_CORNER.rpt): idle over active energy per cycle.

## Minimum working supply

From build/pterf_1/vmin_tt.rpt of 2026-12-18 20:58 UTC (`tclsh flow/sim.tcl vmin pterf_1 tt`; 0.01 V steps):

- `least working supply: 0.49 V at 1 MHz (0.48 V run below it: fails)`
- `least working supply: 0.48 V at 5 MHz (0.47 V run below it: fails)`
- `least working supply at both frequencies: 0.49 V`
- `least working supply, D at the PCLK trough: 0.34 V at 1 MHz (0.33 V run below it: fails)`
- `least working supply, D at the PCLK trough: 0.42 V at 5 MHz (0.41 V run below it: fails)`
- `least working supply at both frequencies, D at the PCLK trough: 0.42 V`
- `paper's claim: minimum supply no worse than conventional (A 225 MHz Resonant Clocked ASIC Chip, section 5): pterf_1's two figures printed above, 0.42 V at both frequencies with D at the PCLK trough (the supply at which the flop runs with D settled well before the clock: the figure to hold against a conventional flop's minimum supply); and 0.49 V at both frequencies with D at the datasheet setup (a measure of the setup's margin against supply: that setup is the char bisection's least passing time at the corner's 0.5 V); not compared with another flop in this report, which runs pterf_1 alone; the comparison report (tclsh flow/compare.tcl, build/compare.rpt) reads its figure with D at the PCLK trough and holds it against the same figure of dffdk_1, dffpg_1`
- `GATE vmin: PASS`
- ss: not run (the search runs at tt only).

## Plots

build/pterf_1/dq.svg (D-Q delay against frequency, both corners) and build/pterf_1/energy.svg (idle and active
energy per cycle against frequency, both corners), written by gnuplot from build/pterf_1/plot_CORNER.dat
(tclsh flow/writers.tcl datasheet pterf_1); not committed: they are made again with the datasheet.

## Simulation reports

- tt: build/pterf_1/sim_tt.rpt of 2026-12-18 20:57 UTC (tclsh flow/sim.tcl pterf_1 tt):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl pterf_1 tt)`
    - `GATE sim: PASS`
- tt: build/pterf_1/energy_tt.rpt of 2026-12-18 20:53 UTC (tclsh flow/energy.tcl pterf_1 tt):
    - `highest sweep frequency that captured: 20000000.0 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2), recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.106 at 1e+06 Hz, 0.150 at 2e+06 Hz, 0.260 at 5e+06 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = 0.251 (D held 0), 0.255 (D held 1) at 1e+06 Hz, 0.160 (D held 0), 0.165 (D held 1) at 2e+06 Hz, 0.095 (D held 0), 0.102 (D held 1) at 5e+06 Hz`
    - `greatest leakage of the four held states: 1.207 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -5.703e-08 | -5e-08 | yes | 8.833e-08 | 1.059e-07 | 0.106 | yes |
  | 2e+06 | -2.148e-08 | -1.621e-08 | yes | 6.297e-08 | 7.482e-08 | 0.150 | yes |
  | 5e+06 | -5.078e-09 | -8.594e-10 | yes | 3.891e-08 | 5.206e-08 | 0.260 | yes |
  | 7e+06 | 3.571e-08 | 3.571e-08 | yes | 6.962e-08 | 7.852e-08 | 0.550 | no |
  | 1e+07 | 2.5e-08 | 2.5e-08 | yes | 5.234e-08 | 6.173e-08 | 0.617 | no |
  | 2e+07 | 1.25e-08 | 1.25e-08 | yes | 3.594e-08 | 4.238e-08 | 0.848 | no |

- ss: build/pterf_1/sim_ss.rpt of 2026-12-18 20:57 UTC (tclsh flow/sim.tcl pterf_1 ss):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl pterf_1 ss)`
    - `GATE sim: PASS`
- ss: build/pterf_1/energy_ss.rpt of 2026-12-18 20:53 UTC (tclsh flow/energy.tcl pterf_1 ss):
    - `highest sweep frequency that captured: 7000000.0 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2), recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.109 at 1e+06 Hz, 0.203 at 2e+06 Hz, 0.463 at 5e+06 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = 0.037 (D held 0), 0.043 (D held 1) at 1e+06 Hz, 0.039 (D held 0), 0.046 (D held 1) at 2e+06 Hz, 0.042 (D held 0), 0.048 (D held 1) at 5e+06 Hz`
    - `greatest leakage of the four held states: 0.006165 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -1.414e-07 | -1.238e-07 | yes | 6.14e-08 | 1.091e-07 | 0.109 | yes |
  | 2e+06 | -7.07e-08 | -5.664e-08 | yes | 5.088e-08 | 1.016e-07 | 0.203 | yes |
  | 5e+06 | -2.336e-08 | -1.211e-08 | yes | 4.355e-08 | 9.262e-08 | 0.463 | yes |
  | 7e+06 | 3.571e-08 | 3.571e-08 | yes | 9.083e-08 | 1.238e-07 | 0.866 | no |


Written by: tclsh flow/writers.tcl datasheet pterf_1 (commit df9ccad).
