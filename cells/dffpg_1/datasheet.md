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

## Circuit

As the schematic's text states it (cells/dffpg_1/dffpg_1.sch):

> dffpg_1: pass-gate master-slave D flip-flop, square clock, captures D on the rising CLK edge (joulatch use case 1).
> Ports D CLK Q VPWR VGND VPB VNB. NMOS bodies on VNB, PMOS bodies on VPB. 22 devices.
> XI1P/XI1N input inverter D to db.  XCP/XCN clock inverter CLK to ckb.
> Master, transparent while CLK is low: gate XM1N (ckb) / XM1P (CLK) db to m1; XM2P/XM2N m1 to m2; feedback XM3P/XM3N m2 to m3; gate XM4N (CLK) / XM4P (ckb) m3 to m1.  m1 stores.
> Slave, transparent while CLK is high: gate XS1N (CLK) / XS1P (ckb) m2 to s1; XS2P/XS2N s1 to s2; feedback XS3P/XS3N s2 to s3; gate XS4N (ckb) / XS4P (CLK) s3 to s1.
> Output XO1P/XO1N s2 to Q.  After the rising edge: db = m1 = not D, m2 = s1 = D, s2 = not D, Q = D.
> 
> Devices (W/L um, nf 1): every device lvt.  PMOS pfet_01v8_lvt L 0.35, NMOS nfet_01v8_lvt L 0.40.
>   XI1P 0.84  XI1N 0.84   XCP 0.42  XCN 0.84   XO1P 0.84  XO1N 0.84   all other devices 0.42.
> Why L 0.40 for every NMOS: nfet_01v8_lvt W 1 at Vgs = Vds = VDD passes 0.282 / 0.306 / 0.318 / 0.333 uA at L 0.35 / 0.40 / 0.50 / 0.60 (tt 0.5 V 25 C)
>   and 0.430 / 0.483 / 0.524 / 0.588 uA (ss 0.6 V -40 C); pfet_01v8_lvt W 1 L 0.35: 3.23 uA (tt), 1.00 uA (ss); ngspice op runs of 2026-12-17.
>   These sizes with every NMOS at L 0.35 / 0.40 / 0.50 (20 MHz, 1 ns clock, bench below): Q within 10 % of its rail 32.9 / 30.8 / 31.3 ns after the CLK crossing at ss,
>   29.7 / 28.0 / 27.7 ns at tt; CLK pin charge / VDD on the falling edge 3.33 / 3.55 / 3.99 fF (ss), 3.86 / 4.10 / 4.57 fF (tt).  L 0.40 is the quickest at ss;
>   it also puts a gate centre 0.34 um from the next contact column, so li1 on a gate contact and on a contact column keep the li1 space.
> Why lvt in the feedback inverters XM3 and XS3 (standard Vt was tried there): nfet_01v8 / pfet_01v8 W 0.42 L 0.15 in XM3P/XM3N/XS3P/XS3N, all else as above:
>   ss 20 MHz captured 0x1x0x0x11x0 for 011001011100 (x: Q not within 10 % of a rail at the sample), tt 20 MHz passed; tt leakage with the clock static
>   3.0 to 5.2 nA against 3.3 to 6.3 nA all-lvt.  pfet_01v8 L 0.15 passes 2.9 nA per um at ss against 1.0 uA for pfet_01v8_lvt, so m3 and s3 lag m2 and s2
>   and the feedback gate dumps the stale charge on m1 and s1 at each clock edge.  The tt leakage gain (worst state 6.3 to 5.2 nA) does not pay for that: every device is lvt.
> The leakage at tt is mostly the off lvt PMOS (1.08 nA per um at L 0.35, W 1, Vsd 0.5 V, against 0.9 pA per um for the off lvt NMOS).
> 
> Sizing runs, 2026-12-17, ngspice-45, one thread, on build/dffpg_1/dffpg_1.spice from tclsh flow/netlist.tcl dffpg_1, with
>   .lib PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt (0.5 V, 25 C) or ss (0.6 V, -40 C); scratch bench, not kept in the project:
>   XDUT d clk q vpwr vgnd vpwr vgnd dffpg_1, CQ q 0 9f, VPWR = VDD, D an ideal PWL source (1 ns 20-80 % edges at t = k T),
>   CLK an ideal PULSE 0 to VDD with 50 % rising crossings at T/4 + k T and falling at 3T/4 + k T, so D changes T/4 before each rising crossing;
>   D bits 0 1 1 0 0 1 0 1 1 1 0 0 (the first held from t = 0); tran with maximum step min(T/1000, 0.2 ns) over 12 periods.
>   A bit is captured when Q is within 10 % of VDD of its rail 0.7 T after its rising crossing.
>   tQ90: latest time from the rising CLK crossing to Q within 10 % of its rail.  Dm2: latest time from a D edge to m2 within 10 % of its rail.
>   CLK C: charge from the CLK source on a falling edge / VDD.
>   corner  f MHz  ramp 20-80 %   capture  worst Q off rail   tQ90 ns   Dm2 ns   CLK C fF
>   tt      1      1 ns           12/12    0.0 %              28.0      8.7      4.10
>   tt      5      1 ns           12/12    0.0 %              28.0      8.7      4.10
>   tt      10     1 ns           12/12    0.0 %              28.0      8.7      4.10
>   tt      20     1 ns           12/12    0.3 %              28.0      8.7      4.10
>   tt      1      10 ns          12/12    0.0 %              34.0      8.7      4.10
>   tt      1      40 ns          12/12    0.0 %              53.2      8.7      4.10
>   tt      1      100 ns         12/12    0.0 %              87.3      8.7      4.10
>   ss      1      1 ns           12/12    0.0 %              30.6      11.7     3.63
>   ss      5      1 ns           12/12    0.0 %              30.6      11.7     3.63
>   ss      10     1 ns           12/12    0.0 %              30.6      11.7     3.62
>   ss      20     1 ns           12/12    0.9 %              30.8      11.7     3.55
>   ss      1      10 ns          12/12    0.0 %              37.2      11.7     3.64
>   ss      1      40 ns          12/12    0.0 %              58.9      11.7     3.64
>   ss      1      100 ns         12/12    0.0 %              99.0      11.7     3.64
> Hold, same corners, 9 fF on Q: three 1 ns clock pulses at 1 MHz set Q, the clock then stays low (after the third falling edge) or high
>   (after the third rising edge), D flips to the other value at 3 us, tran to 13 us.  All 8 cases (tt, ss; clock low, high; Q 0, 1) pass:
>   Q stays within 0.03 % of VDD of its value from 3 to 13 us; at 13 us m1, m2, s1, s2 are within 0.002 V of their rails.
>   Supply current over 12 to 13 us: tt 3.3 / 5.2 nA (clock low, Q 1 / 0), 4.4 / 6.3 nA (clock high, Q 1 / 0); ss 0.010 nA.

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

- [r1] tt: `tclsh flow/char.tcl dffpg_1 tt` run 2026-12-18T20:53:38Z on dffpg_1.pex_tt.spice (md5 4cfdd89fdf34566f210e812d2a9710a7), wrote build/dffpg_1/char_tt.dict; commit df9ccad when this datasheet was written
- [r2] ss: `tclsh flow/char.tcl dffpg_1 ss` run 2026-12-18T20:53:41Z on dffpg_1.pex_ss.spice (md5 1f1afeab283630ac853e00835f3fbbe2), wrote build/dffpg_1/char_ss.dict; commit df9ccad when this datasheet was written

## Energy per cycle

fJ per CLK cycle (the pattern idle0 6 toggle 12 idle1 6 of the template, D through a bench inverter on its own
supply, Q loaded with 5 fF). idle: D held at 0 or 1; active: D toggling every cycle. CLK comes from
the bench's CMOS clock driver (T square driver: an inverter chain on a supply of its own); clock: that
supply's energy less an identical chain's driving nothing, the part a clock tree must deliver to this
pin; VPWR: VPWR and the n-well, from one source. The cell's figures include charging the 5 fF Q load: it is charged from VPWR through the cell's
output stage, so total and VPWR hold C V^2 per rising Q (half stored in the load, half spent in the
output PMOS), about C V^2 / 2 per cycle when D toggles every cycle. Q load, active gives that part:
VPWR x the charge into the load while it charges. The D driver's supply is not part of the cell's
energy and is listed on its own (driver, active).

### tt (0.5 V, 25 C, RC nom) [e1]

| f (MHz) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | active clock (fJ) | active VPWR (fJ) | CLK rise / fall (ns) | driver, active (fJ) | Q load, active (fJ) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 5.831 | 5.830 | 9.886 | 2.479 | 7.407 | 1.80 / 1.60 | 0.777 | 0.621 | yes |
| 2 | 4.909 | 4.908 | 8.913 | 2.482 | 6.431 | 1.81 / 1.60 | 0.655 | 0.625 | yes |
| 5 | 4.377 | 4.377 | 8.344 | 2.493 | 5.851 | 1.80 / 1.60 | 0.583 | 0.627 | yes |
| 7 (outside the range) | 4.280 | 4.281 | 8.241 | 2.497 | 5.744 | 1.80 / 1.60 | 0.570 | 0.629 | yes |
| 10 (outside the range) | 4.218 | 4.218 | 8.183 | 2.527 | 5.656 | 1.80 / 1.60 | 0.560 | 0.627 | yes |
| 20 (outside the range) | 4.131 | 4.132 | 6.142 | 2.390 | 3.752 | 1.79 / 1.60 | 0.552 | 0.003 | no |

Crossover at 1 MHz against CLK's 20-80 % transition at the pin (the driver through a series resistor
R = target / (ln 4 x 8.87 fF, the characterised CLK capacitance); the least target is the driver alone;
added: over that sharp point, total (clock / VPWR); the flop's own crossover shows in VPWR):

| target (ns) | measured rise / fall (ns) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | added idle D=0 (fJ) | added active (fJ) |
|---|---|---|---|---|---|---|
| 1 | 1.80 / 1.60 | 5.831 | 5.830 | 9.886 | 0.000 (0.000 / 0.000) | 0.000 (0.000 / 0.000) |
| 10 | 9.27 / 9.71 | 5.552 | 5.556 | 9.616 | -0.280 (-0.259 / -0.020) | -0.270 (-0.257 / -0.013) |
| 40 | 36.66 / 38.81 | 5.494 | 5.497 | 9.584 | -0.337 (-0.312 / -0.025) | -0.302 (-0.311 / 0.010) |
| 100 | 92.26 / 95.89 | 5.606 | 5.609 | 9.783 | -0.225 (-0.329 / 0.104) | -0.103 (-0.330 / 0.227) |

Ideal source (named as such, not what a clock driver spends): CLK from an ideal square of 10 ns at 1 MHz, its integral
with returned charge counted: idle D=0 0.075 fJ (delivered 1.134, returned 1.058),
against the driver's clock part at its own sharp edge 2.480 fJ and C V^2 = 2.217 fJ of the pin.

On the sine clock of a sine-clocked flop at 1 MHz (an ideal source, returned charge counted): idle D=0
3.646 fJ (clock 0.017, VPWR 3.629), active 7.892 fJ (clock 0.014, VPWR 7.878).

Leakage, CLK held by an ideal level and D held (Q = D), nW: CLK low, D=0: 1.578; CLK low, D=1: 1.578; CLK high, D=0: 2.122; CLK high, D=1: 2.122; the greatest 2.122 nW [e1].

### ss (0.6 V, -40 C, RC max) [e2]

| f (MHz) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | active clock (fJ) | active VPWR (fJ) | CLK rise / fall (ns) | driver, active (fJ) | Q load, active (fJ) | Q follows D |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 6.161 | 6.162 | 11.914 | 3.858 | 8.057 | 2.31 / 2.43 | 0.733 | 0.898 | yes |
| 2 | 6.180 | 6.181 | 11.947 | 3.863 | 8.084 | 2.31 / 2.43 | 0.732 | 0.911 | yes |
| 5 | 6.195 | 6.195 | 11.963 | 3.873 | 8.090 | 2.30 / 2.42 | 0.741 | 0.908 | yes |
| 7 (outside the range) | 6.222 | 6.223 | 11.991 | 3.907 | 8.084 | 2.31 / 2.42 | 0.742 | 0.904 | yes |
| 10 (outside the range) | 6.225 | 6.226 | 9.119 | 3.855 | 5.264 | 2.30 / 2.42 | 0.743 | 0.003 | no |
| 20 (outside the range) | 6.123 | 8.048 | 7.313 | 3.812 | 3.502 | 2.30 / 2.42 | 0.742 | 0.002 | no |

Crossover at 1 MHz against CLK's 20-80 % transition at the pin (the driver through a series resistor
R = target / (ln 4 x 9.55 fF, the characterised CLK capacitance); the least target is the driver alone;
added: over that sharp point, total (clock / VPWR); the flop's own crossover shows in VPWR):

| target (ns) | measured rise / fall (ns) | idle D=0 (fJ) | idle D=1 (fJ) | active (fJ) | added idle D=0 (fJ) | added active (fJ) |
|---|---|---|---|---|---|---|
| 1 | 2.31 / 2.43 | 6.161 | 6.162 | 11.914 | 0.000 (0.000 / 0.000) | 0.000 (0.000 / 0.000) |
| 10 | 9.48 / 9.28 | 5.799 | 5.799 | 11.571 | -0.362 (-0.358 / -0.003) | -0.344 (-0.356 / 0.013) |
| 40 | 37.19 / 37.03 | 5.652 | 5.652 | 11.445 | -0.509 (-0.461 / -0.048) | -0.469 (-0.459 / -0.009) |
| 100 | 92.84 / 93.95 | 5.582 | 5.582 | 11.394 | -0.579 (-0.507 / -0.072) | -0.521 (-0.507 / -0.014) |

Ideal source (named as such, not what a clock driver spends): CLK from an ideal square of 10 ns at 1 MHz, its integral
with returned charge counted: idle D=0 0.113 fJ (delivered 1.775, returned 1.662),
against the driver's clock part at its own sharp edge 3.859 fJ and C V^2 = 3.439 fJ of the pin.

On the sine clock of a sine-clocked flop at 1 MHz (an ideal source, returned charge counted): idle D=0
2.264 fJ (clock 0.061, VPWR 2.203), active 8.070 fJ (clock 0.057, VPWR 8.012).

Leakage, CLK held by an ideal level and D held (Q = D), nW: CLK low, D=0: 0.005518; CLK low, D=1: 0.005517; CLK high, D=0: 0.005558; CLK high, D=1: 0.005559; the greatest 0.005559 nW [e2].

Runs:

- [e1] tt: `tclsh flow/energy.tcl dffpg_1 tt` run 2026-12-18T20:55:29Z on dffpg_1.pex_tt.spice (md5 4cfdd89fdf34566f210e812d2a9710a7), wrote build/dffpg_1/energy_tt.dict; commit df9ccad when this datasheet was written
- [e2] ss: `tclsh flow/energy.tcl dffpg_1 ss` run 2026-12-18T20:55:53Z on dffpg_1.pex_ss.spice (md5 1f1afeab283630ac853e00835f3fbbe2), wrote build/dffpg_1/energy_ss.dict; commit df9ccad when this datasheet was written

The Liberty's CLK internal_power is read from the crossover runs at the index's transitions, less 1/2 C V^2 of
the pin per transition, which a timing tool adds as switching power.

## Minimum working supply

From build/dffpg_1/vmin_tt.rpt of 2026-12-18 20:58 UTC (`tclsh flow/sim.tcl vmin dffpg_1 tt`; 0.01 V steps):

- `least working supply: 0.46 V at 1 MHz (0.45 V run below it: fails)`
- `least working supply: 0.47 V at 5 MHz (0.46 V run below it: fails)`
- `least working supply at both frequencies: 0.47 V`
- `least working supply, D at the PCLK trough: 0.35 V at 1 MHz (0.34 V run below it: fails)`
- `least working supply, D at the PCLK trough: 0.43 V at 5 MHz (0.42 V run below it: fails)`
- `least working supply at both frequencies, D at the PCLK trough: 0.43 V`
- `paper's claim: minimum supply no worse than conventional (A 225 MHz Resonant Clocked ASIC Chip, section 5): dffpg_1's two figures printed above, 0.43 V at both frequencies with D at the PCLK trough (the supply at which the flop runs with D settled well before the clock: the figure to hold against a conventional flop's minimum supply); and 0.47 V at both frequencies with D at the datasheet setup (a measure of the setup's margin against supply: that setup is the char bisection's least passing time at the corner's 0.5 V); not compared with another flop in this report, which runs dffpg_1 alone; the comparison report (tclsh flow/compare.tcl, build/compare.rpt) reads its figure with D at the PCLK trough and holds it against the same figure of pterf_1`
- `GATE vmin: PASS`
- ss: not run (the search runs at tt only).

## Plots

build/dffpg_1/dq.svg (D-Q delay against frequency, both corners) and build/dffpg_1/energy.svg (idle and active
energy per cycle against frequency, both corners), written by gnuplot from build/dffpg_1/plot_CORNER.dat
(tclsh flow/writers.tcl datasheet dffpg_1); not committed: they are made again with the datasheet.

## Simulation reports

- tt: build/dffpg_1/sim_tt.rpt of 2026-12-18 20:57 UTC (tclsh flow/sim.tcl dffpg_1 tt):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl dffpg_1 tt)`
    - `GATE sim: PASS`
- tt: build/dffpg_1/energy_tt.rpt of 2026-12-18 20:55 UTC (tclsh flow/energy.tcl dffpg_1 tt):
    - `highest sweep frequency that captured: 20000000.0 Hz`
    - `greatest leakage of the four held states: 2.122 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | 1.68e-08 | 9.766e-09 | yes | 4.176e-08 | 3.247e-08 | 0.042 | yes |
  | 2e+06 | 1.68e-08 | 9.766e-09 | yes | 4.171e-08 | 3.244e-08 | 0.083 | yes |
  | 5e+06 | 1.68e-08 | 9.766e-09 | yes | 4.175e-08 | 3.248e-08 | 0.209 | yes |
  | 7e+06 | 1.68e-08 | 9.766e-09 | yes | 4.177e-08 | 3.251e-08 | 0.292 | no |
  | 1e+07 | 1.68e-08 | 9.766e-09 | yes | 4.179e-08 | 3.254e-08 | 0.418 | no |
  | 2e+07 | 1.68e-08 | 9.766e-09 | yes | 4.184e-08 | 3.256e-08 | 0.837 | no |

- ss: build/dffpg_1/sim_ss.rpt of 2026-12-18 20:57 UTC (tclsh flow/sim.tcl dffpg_1 ss):
    - `late: equal; Q took 0 and 1 and both edges: yes`
    - `early: equal; Q took 0 and 1 and both edges: yes`
    - `not run here: the D-Q sweep over frequency, energy per cycle and leakage (tclsh flow/energy.tcl dffpg_1 ss)`
    - `GATE sim: PASS`
- ss: build/dffpg_1/energy_ss.rpt of 2026-12-18 20:55 UTC (tclsh flow/energy.tcl dffpg_1 ss):
    - `highest sweep frequency that captured: 10000000.0 Hz`
    - `greatest leakage of the four held states: 0.005559 nW`
    - `GATE energy: PASS`

  | f_Hz | setup_r_s | setup_f_s | captures | DQ_rise_s | DQ_fall_s | DQ/T | in_range |
  |---|---|---|---|---|---|---|---|
  | 1e+06 | 2.734e-08 | 2.734e-08 | yes | 7.121e-08 | 5.835e-08 | 0.071 | yes |
  | 2e+06 | 2.734e-08 | 2.734e-08 | yes | 7.129e-08 | 5.836e-08 | 0.143 | yes |
  | 5e+06 | 2.734e-08 | 2.734e-08 | yes | 7.127e-08 | 5.837e-08 | 0.356 | yes |
  | 7e+06 | 2.734e-08 | 2.734e-08 | yes | 7.129e-08 | 5.841e-08 | 0.499 | no |
  | 1e+07 | 2.734e-08 | 2.734e-08 | yes | 7.133e-08 | 5.843e-08 | 0.713 | no |


Written by: tclsh flow/writers.tcl datasheet dffpg_1 (commit df9ccad).
