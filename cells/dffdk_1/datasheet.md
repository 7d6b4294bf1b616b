# dffdk_1

**Function.** Flip-flop of the joulatch library (dffdk, a precharged sense stage with a weak keeper into the NOR latch of pterf).
A rising edge of CLK captures D; Q = D captured
(Liberty: `ff (IQ, IQN)`, `clocked_on CLK`, `next_state D`, `Q = IQ`). CLK is meant to be a sine
biased at half the supply, from 1 to 5 MHz (the project's operating range).

**Clock shape.** Its Liberty is characterised on the sine, the shape that gave the lower energy per
cycle in its acceptance sessions: at 1 and 5 MHz the same pattern ran on the sine
(ideal source, returned charge counted) and on the bench's square clock (the driver stages 3 n nfet_lvt wn 1.68 p pfet_lvt wp 0.84 l 0.35 taper 3 in_slew 1e-9,
its clock part the driver's supply less the same chain unloaded); fJ per cycle, and the clock-to-Q on the square clock
(the pin's 50 % rising crossing to Q's 50 %, ns):

| corner | f (MHz) | idle D=0 sine / square (fJ) | active sine / square (fJ) | idle D=1 sine / square (fJ) | lower in every segment | square clock-to-Q rise / fall (ns) |
|---|---|---|---|---|---|---|
| tt | 1 | 7.200 / 9.424 | 10.359 / 12.613 | 7.231 / 9.482 | sine | 51.85 / 58.22 |
| tt | 5 | 4.847 / 7.736 | 8.076 / 10.986 | 4.827 / 7.782 | sine | 50.11 / 56.50 |
| ss | 1 | 7.381 / 11.430 | 11.986 / 16.050 | 7.456 / 11.520 | sine | 71.65 / 90.05 |
| ss | 5 | 6.973 / 11.293 | 11.508 / 15.940 | 6.975 / 11.383 | sine | 70.51 / 88.96 |

From build/dffdk_1/energy_CORNER.dict (`tclsh flow/energy.tcl dffdk_1 CORNER`), checked against the
re-simulation by check-energy. The D-Q delay on the square clock is not measured (the setup is characterised on the sine only).

**Keepers.** The precharged nodes held by their keepers alone while the clock is high: the least of
their values at the end of the high half-periods of the idle cycles at 1 MHz (the longest half-period;
the session's limit: above (1 - 0.1) x VDD), and their least anywhere in those cycles: tt (0.5 V): st 0.5027 V (least anywhere 0.4758 V), sf 0.5028 V (least anywhere 0.4748 V); ss (0.6 V): st 0.5659 V (least anywhere 0.5632 V), sf 0.5646 V (least anywhere 0.5621 V).

## Ports

| port | direction | role |
|---|---|---|
| D | input | data in |
| CLK | input | clock, a sine (drives gates only) |
| Q | output | data out |
| VPWR | inout | supply |
| VGND | inout | ground |
| VPB | inout | n-well bias |
| VNB | inout | p-substrate bias |

## Size

14.880 x 3.330 um (49.55 um^2, 31 sites of 0.48 um),
read from build/dffdk_1/dffdk_1.lef (written by flow/layout.tcl).

## Devices

From the schematic netlist build/dffdk_1/dffdk_1.spice (xschem, flow/netlist.tcl): 27 devices.

| device | model | W (um) | L (um) | nf | m | terminals (d g s b) |
|---|---|---|---|---|---|---|
| XI1P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | db D VPWR VPB |
| XI1N | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | db D VGND VNB |
| XPT | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | st CLK VPWR VPB |
| XPF | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | sf CLK VPWR VPB |
| XKT | sky130_fd_pr__pfet_01v8 | 0.42 | 0.5 | 1 | 1 | st xt VPWR VPB |
| XKF | sky130_fd_pr__pfet_01v8 | 0.42 | 0.5 | 1 | 1 | sf xf VPWR VPB |
| XNT | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | st D nt VNB |
| XNF | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | sf db nf VNB |
| XST | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | nt sf ft VNB |
| XSF | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | nf st ft VNB |
| XHT | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | st xt ft VNB |
| XHF | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | sf xf ft VNB |
| XFT | sky130_fd_pr__nfet_01v8_lvt | 1.68 | 0.35 | 2 | 1 | ft CLK VGND VNB |
| XTP | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | xt st VPWR VPB |
| XTN | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | xt st VGND VNB |
| XFP | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | xf sf VPWR VPB |
| XFN | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | xf sf VGND VNB |
| XL1PA | sky130_fd_pr__pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | l1 xt VPWR VPB |
| XL1PB | sky130_fd_pr__pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | qn qi l1 VPB |
| XL1NA | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.5 | 2 | 1 | qn xt VGND VNB |
| XL1NB | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.5 | 1 | 1 | qn qi VGND VNB |
| XL2PA | sky130_fd_pr__pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | l2 xf VPWR VPB |
| XL2PB | sky130_fd_pr__pfet_01v8_lvt | 0.84 | 0.35 | 1 | 1 | qi qn l2 VPB |
| XL2NA | sky130_fd_pr__nfet_01v8_lvt | 0.84 | 0.5 | 2 | 1 | qi xf VGND VNB |
| XL2NB | sky130_fd_pr__nfet_01v8_lvt | 0.42 | 0.5 | 1 | 1 | qi qn VGND VNB |
| XO1P | sky130_fd_pr__pfet_01v8_lvt | 0.42 | 0.35 | 1 | 1 | Q qn VPWR VPB |
| XO1N | sky130_fd_pr__nfet_01v8_lvt | 0.9 | 0.5 | 1 | 1 | Q qn VGND VNB |

## Circuit

As the schematic's text states it (cells/dffdk_1/dffdk_1.sch):

> dffdk_1: a precharged sense stage with a weak keeper into the NOR latch of pterf_1 (joulatch specification, use case 1). Captures on the rising CLK edge.
> Sense stage, precharged HIGH while CLK is low: XPT / XPF (gate CLK) charge st / sf to VPWR.  When CLK rises the foot XFT (gate CLK) opens and the side whose data device is on discharges:
>   st: XNT (gate D) over XST (gate sf) to the foot node ft;  sf: XNF (gate db, the complement from the input inverter XI1) over XSF (gate st) to ft.
>   XST / XSF cross-couple the two legs: once st falls, XSF cuts the sf leg, so a D change while CLK is high cannot discharge the other node (the lock-out).
>   XHT / XHF (gate xt / xf) tie the discharged node to the foot while CLK is high, so it stays low when D changes and its data device turns off.
> Keepers: XKT / XKF, standard-Vt PMOS (pfet_01v8, W 0.42, L 0.5; the template's device rows allow standard Vt where leakage matters) gated by the node's own inverter output, hold the precharged node high against the off legs' leakage through the high half-period.
>   Design runs (schematic netlist, 2026-12-17): an lvt keeper 0.42/1.0 stops evaluation at tt 0.5 V; the standard-Vt 0.42/0.5 one lets it complete at tt 0.5 V and ss 0.6 V.
> Static inverters XTP/XTN (st -> xt) and XFP/XFN (sf -> xf) turn the precharged-high nodes into the positive set / reset pulses the NOR latch takes, and drive the keepers.
> NOR latch and output inverter as pterf_1: qn = NOR(xt, qi) (XL1PA, XL1PB series, XL1NA, XL1NB parallel), qi = NOR(xf, qn) (XL2*), Q = NOT qn (XO1P, XO1N).
> Why precharge high: the evaluation is by NMOS from a clocked foot and the precharge by PMOS on the same CLK, so the clock pin drives three gates and no internal clock inverter toggles; the static inverters then give the NOR latch its active-high inputs.
> Sizes: the stack XNT/XNF 0.84, XST/XSF 0.84 and the foot XFT 1.68 (two fingers), and the NOR latch's series PMOS 0.84, so that at ss 0.6 V -40 C on the 5 MHz sine the evaluation, which starts only near the clock's peak there, and the latch's flip end inside the sample point.  Design runs (schematic netlist with 4 fF added on each inner node to stand for the layout's, 2026-12-17): clock-to-Q 101 / 125 ns at ss 5 MHz; with XST/XSF 0.42, XFT 0.84 and the NOR PMOS 0.42 the first extracted layout did not capture at ss 5 MHz (the evaluated node stopped at 0.09 V).

## Figures per corner

Point: CLK transition 40.96 ns (a sine at 5 MHz, transition 0.2048 T), least table load; setup and hold
the greatest over both D edges and every D transition. Each figure names its run, listed below the table.

| figure | tt | ss |
|---|---|---|
| vdd | 0.5 V | 0.6 V |
| temp | 25 C, RC nom | -40 C, RC max |
| cap D | 4.649 fF [r1] | 5.172 fF [r2] |
| cap CLK | 8.657 fF [r1] | 9.273 fF [r2] |
| CLK->Q rise | 79.9 ns [r1] | 106.8 ns [r2] |
| CLK->Q fall | 84.06 ns [r1] | 124.2 ns [r2] |
| Q rise transition | 2.184 ns [r1] | 3.392 ns [r2] |
| Q fall transition | 3.316 ns [r1] | 4.349 ns [r2] |
| setup (D) | -11.41 ns [r1] | 35 ns [r2] |
| hold (D) | 68.95 ns [r1] | 80.08 ns [r2] |
| highest characterised PCLK frequency (the sweep below goes further) | 5 MHz [r1] | 5 MHz [r2] |

Runs:

- [r1] tt: `tclsh flow/char.tcl dffdk_1 tt` run 2026-12-18T20:55:20Z on dffdk_1.pex_tt.spice (md5 165a1a282fd937b2ee20000a71f77ecb), wrote build/dffdk_1/char_tt.dict; commit df9ccad when this datasheet was written
- [r2] ss: `tclsh flow/char.tcl dffdk_1 ss` run 2026-12-18T20:54:52Z on dffdk_1.pex_ss.spice (md5 9da86bddf6ddaae66a1d0523e293b3d8), wrote build/dffdk_1/char_ss.dict; commit df9ccad when this datasheet was written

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
| 1 | 7.200 | 7.231 | 10.359 | 0.075 | 10.284 | 1.178 | 1.103 | 94% | 94% | 0.934 | 0.622 | yes |
| 2 | 5.898 | 5.930 | 9.102 | 0.102 | 8.999 | 1.188 | 1.085 | 91% | 92% | 0.814 | 0.628 | yes |
| 5 | 4.847 | 4.827 | 8.076 | 0.110 | 7.966 | 1.091 | 0.982 | 90% | 90% | 0.743 | 0.623 | yes |
| 7 (outside the range) | 4.088 | 4.070 | 7.281 | 0.091 | 7.190 | 1.067 | 0.976 | 92% | 92% | 0.737 | 0.626 | yes |
| 10 (outside the range) | 2.650 | 2.624 | 3.077 | 0.080 | 2.996 | 1.048 | 0.968 | 92% | 92% | 0.737 | 0.000 | no |
| 20 (outside the range) | 1.125 | 1.144 | 1.516 | 0.068 | 1.448 | 1.024 | 0.957 | 93% | 94% | 0.731 | 0.000 | no |

Leakage, CLK held and D held (Q = D), nW: CLK at its trough, D=0: 2.131; CLK at its trough, D=1: 2.131; CLK at its peak, D=0: 1.753; CLK at its peak, D=1: 1.753; the greatest 2.131 nW [e1].

### ss (0.6 V, -40 C, RC max) [e2]

| f (MHz) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | active PCLK (fJ) | active VPWR (fJ) | PCLK delivered (fJ) | PCLK returned (fJ) | returned | idle PCLK returned | driver, active (fJ) | Q load, active (fJ) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 7.381 | 7.456 | 11.986 | 0.269 | 11.717 | 1.874 | 1.605 | 86% | 86% | 1.081 | 0.899 | yes |
| 2 | 7.399 | 7.477 | 12.028 | 0.300 | 11.728 | 1.879 | 1.579 | 84% | 84% | 1.086 | 0.905 | yes |
| 5 | 6.973 | 6.975 | 11.508 | 0.286 | 11.222 | 1.723 | 1.437 | 83% | 83% | 1.098 | 0.903 | yes |
| 7 (outside the range) | 4.914 | 4.660 | 4.911 | 0.231 | 4.680 | 1.671 | 1.440 | 86% | 86% | 1.103 | 0.000 | no |
| 10 (outside the range) | 2.496 | 2.476 | 2.914 | 0.172 | 2.742 | 1.633 | 1.461 | 89% | 89% | 1.107 | 0.000 | no |
| 20 (outside the range) | 1.405 | 1.414 | 1.865 | 0.098 | 1.767 | 1.592 | 1.494 | 94% | 93% | 1.112 | 0.000 | no |

Leakage, CLK held and D held (Q = D), nW: CLK at its trough, D=0: 0.01542; CLK at its trough, D=1: 0.01613; CLK at its peak, D=0: 0.006872; CLK at its peak, D=1: 0.007348; the greatest 0.01613 nW [e2].

Runs:

- [e1] tt: `tclsh flow/energy.tcl dffdk_1 tt` run 2026-12-18T20:57:25Z on dffdk_1.pex_tt.spice (md5 165a1a282fd937b2ee20000a71f77ecb), wrote build/dffdk_1/energy_tt.dict; commit df9ccad when this datasheet was written
- [e2] ss: `tclsh flow/energy.tcl dffdk_1 ss` run 2026-12-18T20:56:56Z on dffdk_1.pex_ss.spice (md5 9da86bddf6ddaae66a1d0523e293b3d8), wrote build/dffdk_1/energy_ss.dict; commit df9ccad when this datasheet was written

The paper's idle-energy claim ("A 225 MHz Resonant Clocked ASIC Chip", section 5: near-zero idle energy) is
printed, not gated, in each corner's report (build/dffdk_1/energy_CORNER.rpt): idle over active energy per cycle.

## Minimum working supply

From build/dffdk_1/vmin_tt.rpt of 2026-12-18 20:58 UTC (`tclsh flow/sim.tcl vmin dffdk_1 tt`; 0.01 V steps):

- `least working supply: 0.41 V at 1 MHz (0.4 V run below it: fails)`
- `least working supply: 0.49 V at 5 MHz (0.48 V run below it: fails)`
- `least working supply at both frequencies: 0.49 V`
- `least working supply, D at the PCLK trough: 0.4 V at 1 MHz (0.39 V run below it: fails)`
- `least working supply, D at the PCLK trough: 0.49 V at 5 MHz (0.48 V run below it: fails)`
- `least working supply at both frequencies, D at the PCLK trough: 0.49 V`
- `paper's claim: minimum supply no worse than conventional (A 225 MHz Resonant Clocked ASIC Chip, section 5): dffdk_1's two figures printed above, 0.49 V at both frequencies with D at the PCLK trough (the supply at which the flop runs with D settled well before the clock: the figure to hold against a conventional flop's minimum supply); and 0.49 V at both frequencies with D at the datasheet setup (a measure of the setup's margin against supply: that setup is the char bisection's least passing time at the corner's 0.5 V); not compared with another flop in this report, which runs dffdk_1 alone; the comparison report (tclsh flow/compare.tcl, build/compare.rpt) reads its figure with D at the PCLK trough and holds it against the same figure of pterf_1`
- `GATE vmin: PASS`
- ss: not run (the search runs at tt only).

## Plots

build/dffdk_1/dq.svg (D-Q delay against frequency, both corners) and build/dffdk_1/energy.svg (idle and active
energy per cycle against frequency, both corners), written by gnuplot from build/dffdk_1/plot_CORNER.dat
(tclsh flow/writers.tcl datasheet dffdk_1); not committed: they are made again with the datasheet.

## Simulation reports

- tt: build/dffdk_1/sim_tt.rpt of 2026-12-18 20:57 UTC (tclsh flow/sim.tcl dffdk_1 tt):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl dffdk_1 tt)`
    - `GATE sim: PASS`
- tt: build/dffdk_1/energy_tt.rpt of 2026-12-18 20:57 UTC (tclsh flow/energy.tcl dffdk_1 tt):
    - `highest sweep frequency that captured: 5000000.0 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2), recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.091 at 1e+06 Hz, 0.154 at 2e+06 Hz, 0.416 at 5e+06 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = 0.695 (D held 0), 0.698 (D held 1) at 1e+06 Hz, 0.648 (D held 0), 0.652 (D held 1) at 2e+06 Hz, 0.600 (D held 0), 0.598 (D held 1) at 5e+06 Hz`
    - `greatest leakage of the four held states: 2.131 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -1.098e-07 | -1.098e-07 | yes | 8.579e-08 | 9.066e-08 | 0.091 | yes |
  | 2e+06 | -6.191e-08 | -6.191e-08 | yes | 7.046e-08 | 7.682e-08 | 0.154 | yes |
  | 5e+06 | -2.336e-08 | -1.141e-08 | yes | 6.553e-08 | 8.322e-08 | 0.416 | yes |

- ss: build/dffdk_1/sim_ss.rpt of 2026-12-18 20:57 UTC (tclsh flow/sim.tcl dffdk_1 ss):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl dffdk_1 ss)`
    - `GATE sim: PASS`
- ss: build/dffdk_1/energy_ss.rpt of 2026-12-18 20:56 UTC (tclsh flow/energy.tcl dffdk_1 ss):
    - `highest sweep frequency that captured: 5000000.0 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 3.2), recomputed, not gated: D-Q delay near a quarter of the period; here D-Q/T (the greater of rise and fall, D at the setup) = 0.132 at 1e+06 Hz, 0.228 at 2e+06 Hz, 0.819 at 5e+06 Hz`
    - `paper's claim (A 225 MHz Resonant Clocked ASIC Chip, section 5), recomputed, not gated: near-zero idle energy; here idle energy / active energy per cycle = 0.616 (D held 0), 0.622 (D held 1) at 1e+06 Hz, 0.615 (D held 0), 0.622 (D held 1) at 2e+06 Hz, 0.606 (D held 0), 0.606 (D held 1) at 5e+06 Hz`
    - `greatest leakage of the four held states: 0.01613 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | -1.273e-07 | -1.273e-07 | yes | 1.085e-07 | 1.318e-07 | 0.132 | yes |
  | 2e+06 | -7.07e-08 | -6.895e-08 | yes | 9.071e-08 | 1.139e-07 | 0.228 | yes |
  | 5e+06 | 2.164e-08 | 2.375e-08 | yes | 1.429e-07 | 1.637e-07 | 0.819 | yes |


Written by: tclsh flow/writers.tcl datasheet dffdk_1 (commit df9ccad).
