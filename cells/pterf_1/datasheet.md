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

- [r1] tt: `tclsh flow/char.tcl pterf_1 tt` run 2026-12-17T09:10:31Z on pterf_1.pex_tt.spice (md5 c682e61ad33595ce7f0a9df3b0f5a81b), wrote build/pterf_1/char_tt.dict; commit 10527c0, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written
- [r2] ss: `tclsh flow/char.tcl pterf_1 ss` run 2026-12-17T09:12:16Z on pterf_1.pex_ss.spice (md5 94b00392b578c63586bb987783201511), wrote build/pterf_1/char_ss.dict; commit 10527c0, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written

## Simulation reports

- tt: build/pterf_1/sim_tt.rpt of 2026-12-17 09:23 UTC (tclsh flow/sim.tcl pterf_1 tt):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `highest sweep frequency that captured: 20000000.0 Hz`
    - `paper's claim, recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.094 at 1e+06 Hz, 0.123 at 1.5e+06 Hz, 0.145 at 2e+06 Hz, 0.187 at 3e+06 Hz, 0.257 at 5e+06 Hz`
    - `not run here: energy per cycle (idle, active) and the paper's near-zero idle energy claim`
    - `GATE sim: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -5.352e-08 | -5e-08 | yes | 8.61e-08 | 9.385e-08 | 0.094 | yes |
  | 1.5e+06 | -3.216e-08 | -2.747e-08 | yes | 7.382e-08 | 8.182e-08 | 0.123 | yes |
  | 2e+06 | -2.148e-08 | -1.621e-08 | yes | 6.514e-08 | 7.25e-08 | 0.145 | yes |
  | 3e+06 | -1.237e-08 | -7.682e-09 | yes | 5.247e-08 | 6.224e-08 | 0.187 | yes |
  | 5e+06 | -5.078e-09 | -8.594e-10 | yes | 3.868e-08 | 5.134e-08 | 0.257 | yes |
  | 7e+06 | 3.571e-08 | 3.571e-08 | yes | 6.934e-08 | 7.852e-08 | 0.550 | no |
  | 1e+07 | 2.5e-08 | 2.5e-08 | yes | 5.203e-08 | 6.172e-08 | 0.617 | no |
  | 1.5e+07 | 1.667e-08 | 1.667e-08 | yes | 3.888e-08 | 4.853e-08 | 0.728 | no |
  | 2e+07 | 1.25e-08 | 1.25e-08 | yes | 3.449e-08 | 4.239e-08 | 0.848 | no |

- ss: build/pterf_1/sim_ss.rpt of 2026-12-17 09:23 UTC (tclsh flow/sim.tcl pterf_1 ss):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `highest sweep frequency that captured: 7000000.0 Hz`
    - `paper's claim, recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.106 at 1e+06 Hz, 0.152 at 1.5e+06 Hz, 0.199 at 2e+06 Hz, 0.286 at 3e+06 Hz, 0.452 at 5e+06 Hz`
    - `not run here: energy per cycle (idle, active) and the paper's near-zero idle energy claim`
    - `GATE sim: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -1.379e-07 | -1.273e-07 | yes | 5.959e-08 | 1.064e-07 | 0.106 | yes |
  | 1.5e+06 | -9.193e-08 | -8.138e-08 | yes | 5.288e-08 | 1.015e-07 | 0.152 | yes |
  | 2e+06 | -6.895e-08 | -5.84e-08 | yes | 4.948e-08 | 9.955e-08 | 0.199 | yes |
  | 3e+06 | -4.323e-08 | -3.307e-08 | yes | 4.438e-08 | 9.535e-08 | 0.286 | yes |
  | 5e+06 | -2.266e-08 | -1.281e-08 | yes | 4.084e-08 | 9.047e-08 | 0.452 | yes |
  | 7e+06 | 3.571e-08 | 3.571e-08 | yes | 8.642e-08 | 1.238e-07 | 0.866 | no |


Written by: tclsh flow/writers.tcl datasheet pterf_1 (commit 10527c0, with uncommitted changes in flow/ cells/ tech/).
