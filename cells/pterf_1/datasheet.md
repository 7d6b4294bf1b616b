# pterf_1

**Function.** Flip-flop of the joulatch library (pterf, an energy-recovering dynamic buffer driving a
cross-coupled NOR set/reset latch). A rising edge of PCLK captures D; Q = D captured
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

Point: PCLK transition 40.96 ns (a sine at 5 MHz), least table load; setup and hold
the greatest over both D edges and every D transition. Each figure names its run, listed below the table.

| figure | tt | ss |
|---|---|---|
| vdd | 0.5 V | 0.6 V |
| temp | 25 C, RC nom | -40 C, RC max |
| cap D | 5.76 fF [r1] | 5.866 fF [r2] |
| cap PCLK | 9.197 fF [r1] | 8.767 fF [r2] |
| PCLK->Q rise | 40.9 ns [r1] | 57.36 ns [r2] |
| PCLK->Q fall | 48.3 ns [r1] | 94.37 ns [r2] |
| Q rise transition | 2.915 ns [r1] | 3.246 ns [r2] |
| Q fall transition | 3.858 ns [r1] | 6.431 ns [r2] |
| setup (D) | 4.062 ns [r1] | -6.484 ns [r2] |
| hold (D) | 30.27 ns [r1] | 48.44 ns [r2] |
| highest characterised PCLK frequency (the sweep below goes further) | 5 MHz [r1] | 5 MHz [r2] |

Runs:

- [r1] tt: `tclsh flow/char.tcl pterf_1 tt` run 2026-12-17T15:39:50Z on pterf_1.pex_tt.spice (md5 0de8555d539f613e019fbee80ff63305), wrote build/pterf_1/char_tt.dict; commit 5148565, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written
- [r2] ss: `tclsh flow/char.tcl pterf_1 ss` run 2026-12-17T15:39:42Z on pterf_1.pex_ss.spice (md5 94b00392b578c63586bb987783201511), wrote build/pterf_1/char_ss.dict; commit 5148565, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written

## Energy per cycle

fJ per PCLK cycle, integrated over whole periods as -v i on each source, so that charge returned to
PCLK counts against what it delivered (the pattern idle0 6 toggle 12 idle1 6 of the template, D through a bench
inverter on its own supply, Q loaded with 5 fF). idle: D held at 0 or 1; active: D toggling every
cycle. PCLK: net; delivered / returned: the integrals of the positive and negative part of PCLK's
power, with the returned fraction; VPWR: VPWR and the n-well, from one source. The driver and the Q
load are not part of the cell's energy and are listed on their own.

### tt (0.5 V, 25 C, RC nom) [e1]

| f (MHz) | idle D=0 | idle D=1 | active | active PCLK | active VPWR | PCLK delivered | PCLK returned | returned | idle PCLK returned | driver (active) | Q load (active) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 1.234 | 1.229 | 4.886 | 0.649 | 4.237 | 1.322 | 0.673 | 51% | 72% | 1.077 | 0.330 | yes |
| 1.5 | 0.876 | 0.871 | 4.505 | 0.666 | 3.839 | 1.347 | 0.681 | 51% | 75% | 0.995 | 0.333 | yes |
| 2 | 0.701 | 0.695 | 4.350 | 0.694 | 3.656 | 1.374 | 0.681 | 50% | 76% | 0.956 | 0.333 | yes |
| 3 | 0.532 | 0.525 | 4.231 | 0.749 | 3.483 | 1.423 | 0.674 | 47% | 77% | 0.915 | 0.336 | yes |
| 5 | 0.407 | 0.399 | 4.204 | 0.844 | 3.360 | 1.502 | 0.658 | 44% | 76% | 0.880 | 0.337 | yes |
| 7 (outside the range) | 0.360 | 0.352 | 4.239 | 0.924 | 3.315 | 1.560 | 0.636 | 41% | 75% | 0.868 | 0.338 | yes |
| 10 (outside the range) | 0.332 | 0.323 | 4.314 | 1.029 | 3.286 | 1.625 | 0.596 | 37% | 73% | 0.872 | 0.339 | yes |
| 15 (outside the range) | 0.319 | 0.310 | 4.678 | 1.407 | 3.271 | 1.941 | 0.534 | 28% | 70% | 0.874 | 0.339 | yes |
| 20 (outside the range) | 0.319 | 0.308 | 2.639 | 2.042 | 0.597 | 2.327 | 0.284 | 12% | 68% | 0.860 | 0.002 | no |

Leakage, PCLK held and D held (Q = D), nW: PCLK at its trough, D=0: 1.091; PCLK at its trough, D=1: 1.091; PCLK at its peak, D=0: 1.207; PCLK at its peak, D=1: 1.207; the greatest 1.207 nW [e1].

### ss (0.6 V, -40 C, RC max) [e2]

| f (MHz) | idle D=0 | idle D=1 | active | active PCLK | active VPWR | PCLK delivered | PCLK returned | returned | idle PCLK returned | driver (active) | Q load (active) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.234 | 0.226 | 6.242 | 1.679 | 4.563 | 2.442 | 0.763 | 31% | 77% | 1.215 | 0.477 | yes |
| 1.5 | 0.247 | 0.239 | 6.359 | 1.776 | 4.583 | 2.507 | 0.731 | 29% | 75% | 1.218 | 0.482 | yes |
| 2 | 0.257 | 0.249 | 6.450 | 1.848 | 4.602 | 2.554 | 0.706 | 28% | 74% | 1.216 | 0.482 | yes |
| 3 | 0.270 | 0.262 | 6.562 | 1.951 | 4.610 | 2.619 | 0.668 | 26% | 72% | 1.222 | 0.482 | yes |
| 5 | 0.286 | 0.277 | 6.708 | 2.086 | 4.622 | 2.671 | 0.585 | 22% | 69% | 1.220 | 0.482 | yes |
| 7 (outside the range) | 0.294 | 0.286 | 6.796 | 2.170 | 4.627 | 2.655 | 0.485 | 18% | 66% | 1.229 | 0.482 | yes |
| 10 (outside the range) | 0.301 | 0.292 | 6.476 | 2.166 | 4.310 | 2.555 | 0.389 | 15% | 64% | 1.238 | 0.468 | no |
| 15 (outside the range) | 0.318 | 0.335 | 3.808 | 2.547 | 1.261 | 2.710 | 0.163 | 6% | 59% | 1.239 | 0.000 | no |
| 20 (outside the range) | 0.789 | 1.593 | 3.204 | 2.285 | 0.919 | 2.363 | 0.078 | 3% | 56% | 1.210 | 0.000 | no |

Leakage, PCLK held and D held (Q = D), nW: PCLK at its trough, D=0: 0.005197; PCLK at its trough, D=1: 0.005196; PCLK at its peak, D=0: 0.002987; PCLK at its peak, D=1: 0.002987; the greatest 0.005197 nW [e2].

Runs:

- [e1] tt: `tclsh flow/energy.tcl pterf_1 tt` run 2026-12-17T15:41:31Z on pterf_1.pex_tt.spice (md5 0de8555d539f613e019fbee80ff63305), wrote build/pterf_1/energy_tt.dict; commit 5148565, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written
- [e2] ss: `tclsh flow/energy.tcl pterf_1 ss` run 2026-12-17T15:41:25Z on pterf_1.pex_ss.spice (md5 94b00392b578c63586bb987783201511), wrote build/pterf_1/energy_ss.dict; commit 5148565, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written

The paper's idle-energy claim ("A 225 MHz Resonant Clocked ASIC Chip", section 5: near-zero idle energy) is
printed, not gated, in each corner's report (build/pterf_1/energy_CORNER.rpt): idle over active energy per cycle.

## Minimum working supply

From build/pterf_1/vmin_tt.rpt of 2026-12-17 15:42 UTC (`tclsh flow/sim.tcl vmin pterf_1 tt`; 0.01 V steps):

- `least working supply: 0.49 V at 1 MHz (0.48 V run below it: fails)`
- `least working supply: 0.48 V at 5 MHz (0.47 V run below it: fails)`
- `least working supply at both frequencies: 0.49 V`
- `least working supply, D at the PCLK trough: 0.34 V at 1 MHz (0.33 V run below it: fails)`
- `least working supply, D at the PCLK trough: 0.42 V at 5 MHz (0.41 V run below it: fails)`
- `least working supply at both frequencies, D at the PCLK trough: 0.42 V`
- `paper's claim: minimum supply no worse than conventional (A 225 MHz Resonant Clocked ASIC Chip, section 5): pterf_1's two figures printed above, 0.42 V at both frequencies with D at the PCLK trough (the supply at which the flop runs with D settled well before the clock: the figure to hold against a conventional flop's minimum supply); and 0.49 V at both frequencies with D at the datasheet setup (a measure of the setup's margin against supply: that setup is the char bisection's least passing time at the corner's 0.5 V); the comparison with a conventional flop waits for dffpg (not built)`
- `GATE vmin: PASS`
- ss: not run (the search runs at tt only).

## Plots

build/pterf_1/dq.svg (D-Q delay against frequency, both corners) and build/pterf_1/energy.svg (idle and active
energy per cycle against frequency, both corners), written by gnuplot from build/pterf_1/plot_CORNER.dat
(tclsh flow/writers.tcl datasheet pterf_1); not committed: they are made again with the datasheet.

## Simulation reports

- tt: build/pterf_1/sim_tt.rpt of 2026-12-17 15:41 UTC (tclsh flow/sim.tcl pterf_1 tt):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl pterf_1 tt)`
    - `GATE sim: PASS`
- tt: build/pterf_1/energy_tt.rpt of 2026-12-17 15:41 UTC (tclsh flow/energy.tcl pterf_1 tt):
    - `highest sweep frequency that captured: 20000000.0 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2), recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.102 at 1e+06 Hz, 0.131 at 1.5e+06 Hz, 0.147 at 2e+06 Hz, 0.190 at 3e+06 Hz, 0.257 at 5e+06 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = 0.253 (D held 0), 0.251 (D held 1) at 1e+06 Hz, 0.194 (D held 0), 0.193 (D held 1) at 1.5e+06 Hz, 0.161 (D held 0), 0.160 (D held 1) at 2e+06 Hz, 0.126 (D held 0), 0.124 (D held 1) at 3e+06 Hz, 0.097 (D held 0), 0.095 (D held 1) at 5e+06 Hz`
    - `greatest leakage of the four held states: 1.207 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -5.352e-08 | -5e-08 | yes | 8.654e-08 | 1.023e-07 | 0.102 | yes |
  | 1.5e+06 | -3.216e-08 | -2.747e-08 | yes | 7.379e-08 | 8.714e-08 | 0.131 | yes |
  | 2e+06 | -2.148e-08 | -1.621e-08 | yes | 6.459e-08 | 7.36e-08 | 0.147 | yes |
  | 3e+06 | -1.237e-08 | -7.682e-09 | yes | 5.535e-08 | 6.324e-08 | 0.190 | yes |
  | 5e+06 | -5.078e-09 | -8.594e-10 | yes | 3.869e-08 | 5.133e-08 | 0.257 | yes |
  | 7e+06 | 3.571e-08 | 3.571e-08 | yes | 6.934e-08 | 7.852e-08 | 0.550 | no |
  | 1e+07 | 2.5e-08 | 2.5e-08 | yes | 5.203e-08 | 6.172e-08 | 0.617 | no |
  | 1.5e+07 | 1.667e-08 | 1.667e-08 | yes | 3.888e-08 | 4.853e-08 | 0.728 | no |
  | 2e+07 | 1.25e-08 | 1.25e-08 | yes | 3.449e-08 | 4.239e-08 | 0.848 | no |

- ss: build/pterf_1/sim_ss.rpt of 2026-12-17 15:41 UTC (tclsh flow/sim.tcl pterf_1 ss):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl pterf_1 ss)`
    - `GATE sim: PASS`
- ss: build/pterf_1/energy_ss.rpt of 2026-12-17 15:41 UTC (tclsh flow/energy.tcl pterf_1 ss):
    - `highest sweep frequency that captured: 7000000.0 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2), recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.107 at 1e+06 Hz, 0.153 at 1.5e+06 Hz, 0.200 at 2e+06 Hz, 0.289 at 3e+06 Hz, 0.452 at 5e+06 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = 0.037 (D held 0), 0.036 (D held 1) at 1e+06 Hz, 0.039 (D held 0), 0.038 (D held 1) at 1.5e+06 Hz, 0.040 (D held 0), 0.039 (D held 1) at 2e+06 Hz, 0.041 (D held 0), 0.040 (D held 1) at 3e+06 Hz, 0.043 (D held 0), 0.041 (D held 1) at 5e+06 Hz`
    - `greatest leakage of the four held states: 0.005197 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -1.379e-07 | -1.273e-07 | yes | 5.998e-08 | 1.067e-07 | 0.107 | yes |
  | 1.5e+06 | -9.193e-08 | -8.138e-08 | yes | 5.315e-08 | 1.02e-07 | 0.153 | yes |
  | 2e+06 | -6.895e-08 | -5.84e-08 | yes | 4.949e-08 | 1.002e-07 | 0.200 | yes |
  | 3e+06 | -4.323e-08 | -3.307e-08 | yes | 4.489e-08 | 9.617e-08 | 0.289 | yes |
  | 5e+06 | -2.266e-08 | -1.281e-08 | yes | 4.091e-08 | 9.048e-08 | 0.452 | yes |
  | 7e+06 | 3.571e-08 | 3.571e-08 | yes | 8.641e-08 | 1.238e-07 | 0.866 | no |


Written by: tclsh flow/writers.tcl datasheet pterf_1 (commit 5148565, with uncommitted changes in flow/ cells/ tech/).
