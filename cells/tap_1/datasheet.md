# tap_1

**Function.** Well tap, no logic. DC role: ties the n-well to VPWR and the p-substrate
to VGND; placed at the template's tap pitch (16.32 um centre to centre) in every row.

## Ports

| port | direction | role |
|---|---|---|
| VPWR | inout | supply |
| VGND | inout | ground |

## Size

0.960 x 3.330 um (3.197 um^2, 2 sites of 0.48 um),
read from build/tap_1/tap_1.lef (written by flow/layout.tcl).

## Devices

From build/tap_1/tap_1.spice: 0 devices.

## Simulation reports

The DC test of a cell with no logic (tclsh flow/sim.tcl tap_1 CORNER, on the extracted placement of
tclsh flow/extract.tcl dc tap_1 CORNER; its limit T dc tol and pull T dc pull in tech/template.tcl).
The placement's netlist holds no well or rail resistance (C only), so the test measures the extracted connectivity.

- tt: build/tap_1/sim_tt.rpt of 2026-12-18 20:51 UTC (tclsh flow/sim.tcl tap_1 tt):
    - `placement: fill_1 | tap_1 | fill_1 (tclsh flow/extract.tcl dc tap_1 tt, Magic style ngspice(), C only)`
    - `drive: VPWR at tap_1 #1 VPWR; VGND at tap_1 #1 VGND; models tt, 25 C`
    - `limit: |V(probe) - V(rail)| <= 0.01 x VDD = 0.005 V (T dc tol); pull 100000 ohm toward the other rail (T dc pull)`
    - `probe nwell_left (fill_1 #0 VPB, rail VPWR): V 0.5 V, deviation 0 V (limit 0.005 V; path 0 ohm): PASS`
    - `probe nwell_right (fill_1 #2 VPB, rail VPWR): V 0.5 V, deviation 0 V (limit 0.005 V; path 0 ohm): PASS`
    - `probe sub_left (fill_1 #0 VNB, rail VGND): V 1.5e-17 V, deviation 1.5e-17 V (limit 0.005 V; path 3e-12 ohm): PASS`
    - `probe sub_right (fill_1 #2 VNB, rail VGND): V 1e-17 V, deviation 1e-17 V (limit 0.005 V; path 2e-12 ohm): PASS`
    - `corner tt: PASS`
    - `GATE sim: PASS`
- ss: build/tap_1/sim_ss.rpt of 2026-12-18 20:51 UTC (tclsh flow/sim.tcl tap_1 ss):
    - `placement: fill_1 | tap_1 | fill_1 (tclsh flow/extract.tcl dc tap_1 ss, Magic style ngspice(hrhc), C only)`
    - `drive: VPWR at tap_1 #1 VPWR; VGND at tap_1 #1 VGND; models ss, -40 C`
    - `limit: |V(probe) - V(rail)| <= 0.01 x VDD = 0.006 V (T dc tol); pull 100000 ohm toward the other rail (T dc pull)`
    - `probe nwell_left (fill_1 #0 VPB, rail VPWR): V 0.6 V, deviation 0 V (limit 0.006 V; path 0 ohm): PASS`
    - `probe nwell_right (fill_1 #2 VPB, rail VPWR): V 0.6 V, deviation 0 V (limit 0.006 V; path 0 ohm): PASS`
    - `probe sub_left (fill_1 #0 VNB, rail VGND): V 1.8e-17 V, deviation 1.8e-17 V (limit 0.006 V; path 3e-12 ohm): PASS`
    - `probe sub_right (fill_1 #2 VNB, rail VGND): V 1.2e-17 V, deviation 1.2e-17 V (limit 0.006 V; path 2e-12 ohm): PASS`
    - `corner ss: PASS`
    - `GATE sim: PASS`

Written by: tclsh flow/writers.tcl datasheet tap_1 (commit df9ccad).
