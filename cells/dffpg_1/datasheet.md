# dffpg_1

**Function.** Flip-flop of the joulatch library (dffpg, the pass-gate master-slave flop with an internal clock inverter).
A rising edge of CLK captures D; Q = D captured
(Liberty: `ff (IQ, IQN)`, `clocked_on CLK`, `next_state D`, `Q = IQ`). CLK is meant to be a square clock;
its Liberty is characterised at CLK transitions from 1 to 100 ns (20-80 %; the last is the specification's slowest ramp), at 1 MHz.

## Ports

| port | direction | role |
|---|---|---|
| D | input | data in |
| CLK | input | clock |
| Q | output | data out |
| VPWR | inout | supply |
| VGND | inout | ground |
| VPB | inout | n-well bias |
| VNB | inout | p-substrate bias |

## Size

9.600 x 3.330 um (31.97 um^2, 20 sites of 0.48 um),
read from build/dffpg_1/dffpg_1.lef (written by flow/layout.tcl).

## Devices

From the schematic netlist build/dffpg_1/dffpg_1.spice (xschem, flow/netlist.tcl): 22 devices.

| device | model | W (um) | L (um) | nf | m | terminals (d g s b) |
|---|---|---|---|---|---|---|
| XI1P | sky130_fd_pr__pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | db D VPWR VPB |
| XI1N | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.4 | 1 | 1 | db D VGND VNB |
| XCP | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | ckb CLK VPWR VPB |
| XCN | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.4 | 1 | 1 | ckb CLK VGND VNB |
| XM1N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | m1 ckb db VNB |
| XM1P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | m1 CLK db VPB |
| XM2P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | m2 m1 VPWR VPB |
| XM2N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | m2 m1 VGND VNB |
| XM3P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | m3 m2 VPWR VPB |
| XM3N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | m3 m2 VGND VNB |
| XM4N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | m1 CLK m3 VNB |
| XM4P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | m1 ckb m3 VPB |
| XS1N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | s1 CLK m2 VNB |
| XS1P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | s1 ckb m2 VPB |
| XS2P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | s2 s1 VPWR VPB |
| XS2N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | s2 s1 VGND VNB |
| XS3P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | s3 s2 VPWR VPB |
| XS3N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | s3 s2 VGND VNB |
| XS4N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.4 | 1 | 1 | s1 ckb s3 VNB |
| XS4P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | s1 CLK s3 VPB |
| XO1P | sky130_fd_pr__pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | Q s2 VPWR VPB |
| XO1N | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.4 | 1 | 1 | Q s2 VGND VNB |

## Figures per corner

Point: CLK transition 1 ns (a square clock's sharp edge, the least transition of the index), least table load; setup and hold
the greatest over both D edges and every D transition. Each figure names its run, listed below the table.

| figure | tt | ss |
|---|---|---|
| vdd | 0.5 V | 0.6 V |
| temp | 25 C, RC nom | -40 C, RC max |
| cap D | 3.211 fF [r1] | 3.102 fF [r2] |
| cap CLK | 8.869 fF [r1] | 9.554 fF [r2] |
| CLK->Q rise | 23.72 ns [r1] | 41.91 ns [r2] |
| CLK->Q fall | 18.74 ns [r1] | 27.77 ns [r2] |
| Q rise transition | 2.797 ns [r1] | 3.049 ns [r2] |
| Q fall transition | 3.87 ns [r1] | 4.464 ns [r2] |
| setup (D) | 23.83 ns [r1] | 37.89 ns [r2] |
| hold (D) | -0.9766 ns [r1] | -0.9766 ns [r2] |

Runs:

- [r1] tt: `tclsh flow/char.tcl dffpg_1 tt` run 2026-12-17T20:07:29Z on dffpg_1.pex_tt.spice (md5 835714fb0f5708eddb002311230bd930), wrote build/dffpg_1/char_tt.dict; commit 939dac4, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written
- [r2] ss: `tclsh flow/char.tcl dffpg_1 ss` run 2026-12-17T20:07:07Z on dffpg_1.pex_ss.spice (md5 9c9ba535bb68e8a40ceccdadf9ef6f3d), wrote build/dffpg_1/char_ss.dict; commit 939dac4, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written

## Energy per cycle

fJ per CLK cycle (the pattern idle0 6 toggle 12 idle1 6 of the template, D through a bench inverter on its own
supply, Q loaded with 5 fF). idle: D held at 0 or 1; active: D toggling every cycle. CLK comes from
the bench's CMOS clock driver (T square driver: an inverter chain on a supply of its own); clock: that
supply's energy less an identical chain's driving nothing, the part a clock tree must deliver to this
pin; VPWR: VPWR and the n-well, from one source. The D driver and the Q load are listed on their own.

### tt (0.5 V, 25 C, RC nom) [e1]

| f (MHz) | idle D=0 | idle D=1 | active | active clock | active VPWR | CLK rise / fall (ns) | driver (active) | Q load (active) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 5.832 | 5.830 | 9.889 | 2.479 | 7.410 | 1.80 / 1.60 | 0.769 | 0.339 | yes |
| 1.5 | 5.216 | 5.215 | 9.234 | 2.479 | 6.756 | 1.81 / 1.60 | 0.687 | 0.337 | yes |
| 2 | 4.909 | 4.909 | 8.913 | 2.481 | 6.432 | 1.81 / 1.60 | 0.647 | 0.337 | yes |
| 3 | 4.606 | 4.607 | 8.593 | 2.482 | 6.111 | 1.81 / 1.60 | 0.606 | 0.336 | yes |
| 5 | 4.377 | 4.377 | 8.347 | 2.492 | 5.855 | 1.80 / 1.60 | 0.575 | 0.337 | yes |
| 7 (outside the range) | 4.280 | 4.280 | 8.245 | 2.497 | 5.748 | 1.80 / 1.60 | 0.560 | 0.337 | yes |
| 10 (outside the range) | 4.218 | 4.218 | 8.187 | 2.527 | 5.660 | 1.80 / 1.60 | 0.550 | 0.337 | yes |
| 15 (outside the range) | 4.162 | 4.162 | 8.110 | 2.533 | 5.577 | 1.79 / 1.60 | 0.552 | 0.335 | yes |
| 20 (outside the range) | 4.131 | 4.132 | 6.141 | 2.390 | 3.752 | 1.79 / 1.60 | 0.549 | 0.000 | no |

Crossover at 1 MHz against CLK's 20-80 % transition at the pin (the driver through a series resistor
R = target / (ln 4 x 8.87 fF, the characterised CLK capacitance); the least target is the driver alone;
added: over that sharp point, total (clock / VPWR); the flop's own crossover shows in VPWR):

| target (ns) | measured rise / fall (ns) | idle D=0 | idle D=1 | active | added idle D=0 | added active |
|---|---|---|---|---|---|---|
| 1 | 1.80 / 1.60 | 5.832 | 5.830 | 9.889 | 0.000 (0.000 / 0.000) | 0.000 (0.000 / 0.000) |
| 10 | 9.27 / 9.71 | 5.552 | 5.557 | 9.623 | -0.280 (-0.260 / -0.020) | -0.266 (-0.257 / -0.009) |
| 40 | 36.66 / 38.81 | 5.494 | 5.497 | 9.593 | -0.338 (-0.314 / -0.024) | -0.296 (-0.312 / 0.015) |
| 100 | 92.26 / 95.89 | 5.606 | 5.609 | 9.788 | -0.226 (-0.331 / 0.105) | -0.101 (-0.331 / 0.229) |

Ideal source (named as such, not what a clock driver spends): CLK from an ideal square of 10 ns at 1 MHz, its integral
with returned charge counted: idle D=0 0.075 fJ (delivered 1.134, returned 1.058),
against the driver's clock part at its own sharp edge 2.482 fJ and C V^2 = 2.217 fJ of the pin.

On the sine clock of a sine-clocked flop at 1 MHz (an ideal source, returned charge counted): idle D=0
3.646 fJ (clock 0.017, VPWR 3.629), active 7.901 fJ (clock 0.014, VPWR 7.886).

Leakage, CLK held by an ideal level and D held (Q = D), nW: CLK low, D=0: 1.578; CLK low, D=1: 1.578; CLK high, D=0: 2.122; CLK high, D=1: 2.122; the greatest 2.122 nW [e1].

### ss (0.6 V, -40 C, RC max) [e2]

| f (MHz) | idle D=0 | idle D=1 | active | active clock | active VPWR | CLK rise / fall (ns) | driver (active) | Q load (active) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 6.161 | 6.163 | 11.915 | 3.857 | 8.058 | 2.31 / 2.43 | 0.729 | 0.486 | yes |
| 1.5 | 6.173 | 6.176 | 11.935 | 3.859 | 8.076 | 2.31 / 2.43 | 0.727 | 0.486 | yes |
| 2 | 6.179 | 6.181 | 11.944 | 3.864 | 8.080 | 2.31 / 2.43 | 0.727 | 0.486 | yes |
| 3 | 6.187 | 6.189 | 11.958 | 3.870 | 8.088 | 2.31 / 2.43 | 0.732 | 0.486 | yes |
| 5 | 6.194 | 6.197 | 11.963 | 3.873 | 8.090 | 2.30 / 2.42 | 0.736 | 0.486 | yes |
| 7 (outside the range) | 6.222 | 6.221 | 11.992 | 3.907 | 8.086 | 2.31 / 2.42 | 0.735 | 0.486 | yes |
| 10 (outside the range) | 6.225 | 6.226 | 9.126 | 3.856 | 5.271 | 2.30 / 2.42 | 0.736 | 0.000 | no |
| 15 (outside the range) | 6.221 | 7.244 | 7.845 | 3.848 | 3.996 | 2.30 / 2.42 | 0.735 | 0.000 | no |
| 20 (outside the range) | 6.123 | 8.048 | 7.314 | 3.812 | 3.502 | 2.30 / 2.42 | 0.740 | 0.000 | no |

Crossover at 1 MHz against CLK's 20-80 % transition at the pin (the driver through a series resistor
R = target / (ln 4 x 9.55 fF, the characterised CLK capacitance); the least target is the driver alone;
added: over that sharp point, total (clock / VPWR); the flop's own crossover shows in VPWR):

| target (ns) | measured rise / fall (ns) | idle D=0 | idle D=1 | active | added idle D=0 | added active |
|---|---|---|---|---|---|---|
| 1 | 2.31 / 2.43 | 6.161 | 6.163 | 11.915 | 0.000 (0.000 / 0.000) | 0.000 (0.000 / 0.000) |
| 10 | 9.48 / 9.28 | 5.798 | 5.800 | 11.574 | -0.363 (-0.358 / -0.005) | -0.341 (-0.356 / 0.016) |
| 40 | 37.19 / 37.03 | 5.652 | 5.652 | 11.449 | -0.509 (-0.460 / -0.049) | -0.466 (-0.459 / -0.007) |
| 100 | 92.84 / 93.95 | 5.582 | 5.582 | 11.399 | -0.579 (-0.506 / -0.073) | -0.516 (-0.507 / -0.010) |

Ideal source (named as such, not what a clock driver spends): CLK from an ideal square of 10 ns at 1 MHz, its integral
with returned charge counted: idle D=0 0.112 fJ (delivered 1.774, returned 1.662),
against the driver's clock part at its own sharp edge 3.858 fJ and C V^2 = 3.439 fJ of the pin.

On the sine clock of a sine-clocked flop at 1 MHz (an ideal source, returned charge counted): idle D=0
2.264 fJ (clock 0.061, VPWR 2.203), active 8.075 fJ (clock 0.057, VPWR 8.018).

Leakage, CLK held by an ideal level and D held (Q = D), nW: CLK low, D=0: 0.005518; CLK low, D=1: 0.005517; CLK high, D=0: 0.005558; CLK high, D=1: 0.005559; the greatest 0.005559 nW [e2].

Runs:

- [e1] tt: `tclsh flow/energy.tcl dffpg_1 tt` run 2026-12-17T20:11:09Z on dffpg_1.pex_tt.spice (md5 835714fb0f5708eddb002311230bd930), wrote build/dffpg_1/energy_tt.dict; commit 939dac4, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written
- [e2] ss: `tclsh flow/energy.tcl dffpg_1 ss` run 2026-12-17T20:11:12Z on dffpg_1.pex_ss.spice (md5 9c9ba535bb68e8a40ceccdadf9ef6f3d), wrote build/dffpg_1/energy_ss.dict; commit 939dac4, with uncommitted changes in flow/ cells/ tech/ when this datasheet was written

The Liberty's CLK internal_power is read from the crossover runs at the index's transitions, less 1/2 C V^2 of
the pin per transition, which a timing tool adds as switching power.

## Minimum working supply

From build/dffpg_1/vmin_tt.rpt of 2026-12-17 20:12 UTC (`tclsh flow/sim.tcl vmin dffpg_1 tt`; 0.01 V steps):

- `least working supply: 0.46 V at 1 MHz (0.45 V run below it: fails)`
- `least working supply: 0.47 V at 5 MHz (0.46 V run below it: fails)`
- `least working supply at both frequencies: 0.47 V`
- `least working supply, D at the PCLK trough: 0.35 V at 1 MHz (0.34 V run below it: fails)`
- `least working supply, D at the PCLK trough: 0.43 V at 5 MHz (0.42 V run below it: fails)`
- `least working supply at both frequencies, D at the PCLK trough: 0.43 V`
- `paper's claim: minimum supply no worse than conventional (A 225 MHz Resonant Clocked ASIC Chip, section 5): dffpg_1's two figures printed above, 0.43 V at both frequencies with D at the PCLK trough (the supply at which the flop runs with D settled well before the clock: the figure to hold against a conventional flop's minimum supply); and 0.47 V at both frequencies with D at the datasheet setup (a measure of the setup's margin against supply: that setup is the char bisection's least passing time at the corner's 0.5 V); the comparison with the other flops is made in the comparison report (tclsh flow/compare.tcl, build/compare.rpt)`
- `GATE vmin: PASS`
- ss: not run (the search runs at tt only).

## Plots

build/dffpg_1/dq.svg (D-Q delay against frequency, both corners) and build/dffpg_1/energy.svg (idle and active
energy per cycle against frequency, both corners), written by gnuplot from build/dffpg_1/plot_CORNER.dat
(tclsh flow/writers.tcl datasheet dffpg_1); not committed: they are made again with the datasheet.

## Simulation reports

- tt: build/dffpg_1/sim_tt.rpt of 2026-12-17 20:11 UTC (tclsh flow/sim.tcl dffpg_1 tt):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl dffpg_1 tt)`
    - `GATE sim: PASS`
- tt: build/dffpg_1/energy_tt.rpt of 2026-12-17 20:11 UTC (tclsh flow/energy.tcl dffpg_1 tt):
    - `highest sweep frequency that captured: 20000000.0 Hz`
    - `greatest leakage of the four held states: 2.122 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | 1.68e-08 | 9.766e-09 | yes | 4.176e-08 | 3.247e-08 | 0.042 | yes |
  | 1.5e+06 | 1.68e-08 | 9.766e-09 | yes | 4.173e-08 | 3.247e-08 | 0.063 | yes |
  | 2e+06 | 1.68e-08 | 9.766e-09 | yes | 4.171e-08 | 3.244e-08 | 0.083 | yes |
  | 3e+06 | 1.68e-08 | 9.766e-09 | yes | 4.173e-08 | 3.244e-08 | 0.125 | yes |
  | 5e+06 | 1.68e-08 | 9.766e-09 | yes | 4.175e-08 | 3.248e-08 | 0.209 | yes |
  | 7e+06 | 1.68e-08 | 9.766e-09 | yes | 4.177e-08 | 3.251e-08 | 0.292 | no |
  | 1e+07 | 1.68e-08 | 9.766e-09 | yes | 4.179e-08 | 3.254e-08 | 0.418 | no |
  | 1.5e+07 | 1.68e-08 | 9.766e-09 | yes | 4.181e-08 | 3.255e-08 | 0.627 | no |
  | 2e+07 | 1.68e-08 | 9.766e-09 | yes | 4.184e-08 | 3.256e-08 | 0.837 | no |

- ss: build/dffpg_1/sim_ss.rpt of 2026-12-17 20:11 UTC (tclsh flow/sim.tcl dffpg_1 ss):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl dffpg_1 ss)`
    - `GATE sim: PASS`
- ss: build/dffpg_1/energy_ss.rpt of 2026-12-17 20:11 UTC (tclsh flow/energy.tcl dffpg_1 ss):
    - `highest sweep frequency that captured: 10000000.0 Hz`
    - `greatest leakage of the four held states: 0.005559 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | 2.734e-08 | 2.734e-08 | yes | 7.121e-08 | 5.835e-08 | 0.071 | yes |
  | 1.5e+06 | 2.734e-08 | 2.734e-08 | yes | 7.126e-08 | 5.836e-08 | 0.107 | yes |
  | 2e+06 | 2.734e-08 | 2.734e-08 | yes | 7.129e-08 | 5.836e-08 | 0.143 | yes |
  | 3e+06 | 2.734e-08 | 2.734e-08 | yes | 7.123e-08 | 5.838e-08 | 0.214 | yes |
  | 5e+06 | 2.734e-08 | 2.734e-08 | yes | 7.127e-08 | 5.837e-08 | 0.356 | yes |
  | 7e+06 | 2.734e-08 | 2.734e-08 | yes | 7.129e-08 | 5.841e-08 | 0.499 | no |
  | 1e+07 | 2.734e-08 | 2.734e-08 | yes | 7.133e-08 | 5.843e-08 | 0.713 | no |


Written by: tclsh flow/writers.tcl datasheet dffpg_1 (commit 939dac4, with uncommitted changes in flow/ cells/ tech/).
