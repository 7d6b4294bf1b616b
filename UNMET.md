# Unmet list

Every row, cell, fault and figure of the joulatch specification not yet built or met, and every
test case that fails (a listed miss, with its reason). CI prints this file; it is empty of rows
only when all are met, and no release is cut while it holds a row. Kinds: `cell`, `row` (a use
case or deliverable), `fault` (a planted fault), `figure` (a measurement), `next` (the next
release), `miss` (a test case that fails; the runner counts it as a miss, not a failure, and fails
when a listed miss passes), `words` (a line, named FILE:LINE, of a file under tests/fixtures/ taken
from elsewhere that holds wording tests/t_words.tcl fails on; such a file is not edited, so the
check passes that line only while its row is here, and fails a row whose line no longer holds it).

| kind | item | reason |
|---|---|---|
| cell | dand2, dor2, dao21, footed and unfooted, weak and strong keeper (12 cells) | not built yet (use case 2) |
| cell | inv_1, buf_2, buf_4, nor2_1, conb_1 | not built yet (use case 2) |
| cell | fill_2, decap_4 | not built yet (use case 2) |
| figure | minimum working supply at ss | the search (`tclsh flow/sim.tcl vmin CELL tt`, in `make`) runs at tt only, for pterf_1, dffpg_1 and dffdk_1; ss is not searched (use case 1) |
| row | domino acceptance at both corners: evaluation against the keeper, hold for a stated number of idle cycles, stated glitch on an off input | needs the domino cells (use case 2) |
| fault | keeper width widened 4x: evaluation must fail | needs the domino cells (use case 2) |
| fault | dao21 A1 and B1 swapped in the layout: LVS and the function test must fail | needs dao21 (use case 2) |
| row | 8-bit LFSR signature analyser with a match register, pterf copy on an unbuffered forked Pclk net and dffpg copy on a square clock, routed; Icarus signature equals ngspice on the extracted block for 64 cycles at tt | not built yet (use case 3) |
| row | a routed block that uses every cell of the library | the block uses pterf_1, dffpg_1, dffdk_1, tap_1 and fill_1, every cell built so far; the cells not built yet are not in it |
| row | clock-net feasibility: R and C of the routed Pclk net, RC low-pass equations (peak swing, phase skew, P_sin/P_conv = pi*omega*RC) checked against ngspice; reproduces the factor of 17 from 120 ohm, 37.5 pF and 670 kHz | not built yet (use case 4) |
| row | the 0.4 to 0.9 V supply sweep from a make target | `make sweep` runs `tclsh flow/sim.tcl sweep` (tt models, extracted netlists) and writes build/CELL/sweep.rpt for pterf_1, dffpg_1 and dffdk_1, each with the paper's minimum-supply claim recomputed from that run's rows (pterf_1 against dffpg_1 and against dffdk_1, or a line saying a pair was not compared and why); in `make -k -j3 sweep` of 2026-12-18 (commit 8010cd6, tt) all three first capture at both 5 MHz and 1 MHz at 0.5 V, so both pairs are not decided at the sweep's 0.1 V step; not run in CI, and ss is not swept |
| figure | pterf_1 driving pterf_1 at the lowest working frequency | at 1 MHz the characterised hold (tt 131-148 ns, ss up to 292 ns) exceeds pterf_1's own clock-to-Q (tt 132 ns, ss 181 ns), so a shift chain of pterf_1 clocked at 1 MHz misses hold; the routed block is timed at 5 MHz (200 ns), where OpenSTA shows positive hold slack (char and sta runs of 2026-12-17) |
| figure | CI within the specification's 60 minutes on a 2-core machine (and the 45 minutes asked for there) | met on the machine of 2026-12-18 evening (AMD EPYC): `.ci/run` on a clean clone with an empty HOME, `taskset -c 0,1`, commit 19c90e5: 2267 s (build 1561 s), 873 passed, 0 failed, with a `.ci/run` on cores 2-7 beside it for its first 864 s; not met on the machine of the earlier run of the same day (Xeon @ 2.00GHz): commit ad25c09 took 6016 s there (build 4672 s, tests 1339 s), 815 passed, 0 failed. A 2-core machine as slow as that one would still take over 60 minutes; most of the build is ngspice (characterisation, energy sessions and their re-simulations), which was not cut |
| figure | well and rail resistance in the DC test of tap_1 and fill_1 | the placements of the DC test (`tclsh flow/extract.tcl dc CELL CORNER`) are extracted with C only: Magic 8.3.629 crashes (segmentation violation) in `extresist all` on fill_1 \| tap_1 \| fill_1 as on tap_1 alone (run of 2026-12-18), so the netlist joins each well and rail port to its rail by a zero-ohm resistor (ngspice sets it to 1e-12 ohm) and the test checks the extracted connections; the well's own resistance (nwell 950 ohm/sq in the kit's Magic tech file) is not in it |
| figure | the p-substrate probes of the DC test | Magic extracts the p-substrate (pwell and unpainted ground) as one node, so a VNB probe of the placement reaches VGND through any p-tap of the placement (the fill's sub_far probe cannot tell whether fill_1 itself continues the substrate); the tap's p-tap contact erased is caught (tests/t_dc.tcl dc_damage_tap_1_contact_VNB) |
| next | a two-phase half-sine latch pair | next release |
| next | an ideal-inductor LC test bench driving the block's Pclk | next release |
| next | hvt variants for sleep leakage | next release |
| miss | resim_cap_least_for_greatest_D_tt | the planted case writes the least of the characterisation's D capacitance samples where the greatest belongs; at tt the two samples differ by 2.3 %, under the specification's 5 % arc limit, so check-arc against the independent re-simulation cannot tell them apart (tests/t_resim.tcl, run of 2026-12-17) |
| miss | resim_cap_least_for_greatest_D_ss | as above at ss: the D capacitance samples differ by 4.2 %, under the 5 % limit |
| miss | pins_dffpg_1_two_crossings | dffpg_1's CLK pin holds three track crossings a router's L1M1_PR via reaches but only one for the rotated L1M1_PR_R; the layout keeps the clock-inverter column on an x track for the 20-site width, and a second rotated-via crossing needs another arrangement of the CLK li1 (tests/t_pins.tcl, run of 2026-12-17) |
| miss | resim_rise_fall_swapped_ss | the planted case swaps the hold's rise and fall constraint tables of pterf_1; at ss the two differ at the re-simulated point by 1.76 ns (39.06 and 37.31 ns), under the specification's 5 % arc limit there (1.95 ns), so check-arc cannot tell them apart once swapped; before pterf_1 was re-extracted with its xt label the case was caught (tests/t_resim.tcl, run of 2026-12-17) |
| miss | fault_pulldown_narrow_ss_capture_fails_1MHz | the specification's planted fault read as the pull-downs' width narrowed alone (XNT and XNF of pterf_1 from W 0.9 L 0.5 to W 0.42 L 0.5, W/L 0.84 against the cross-coupled PMOS's 1.2; 0.42 um is the least width the kit's nfet_01v8_lvt models cover): on case c-1's bench at ss (D at the PCLK trough, 24 bits, extracted ss netlist) it captures every bit at 1 MHz, so capture does not fail; at 5 MHz it moves the setup of a rising D by +2.8 ns (fault_pulldown_narrow_setup_score) (tests/t_fault.tcl, run of 2026-12-18) |
| miss | fault_pulldown_narrow_ss_capture_fails_5MHz | as above at 5 MHz: every bit captured |
| miss | fault_pulldown_narrow_long_ss_capture_fails_1MHz | the pull-downs narrowed further, to W 0.42 L 2.5 (W/L 0.168): at ss on case c-1's bench they read 15 of 24 bits wrong at 5 MHz (that case passes) and capture every bit at 1 MHz, so capture does not fail there at this length (tests/t_fault.tcl, `tclsh tests/run.tcl -j 3 fault`, ss, 2026-12-18). The planted fault is caught at 1 MHz by the L 3 um copy (case c-4, fault_pulldown_narrow_l3_ss_capture_fails_1MHz: 6 of 24 bits wrong; at 5 MHz 21 of 24, same run), which passes the layout gate's Magic DRC and KLayout deck in the placements the library makes at its tap pitch (one 31-site copy and a fill_1 between two taps, as the block places dffdk_1) |
