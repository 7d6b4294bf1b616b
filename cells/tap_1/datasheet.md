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

- tt: build/tap_1/sim_tt.rpt not present: `tclsh flow/sim.tcl tap_1 tt` was not run for this datasheet.
- tt: build/tap_1/energy_tt.rpt not present: `tclsh flow/energy.tcl tap_1 tt` was not run for this datasheet.
- ss: build/tap_1/sim_ss.rpt not present: `tclsh flow/sim.tcl tap_1 ss` was not run for this datasheet.
- ss: build/tap_1/energy_ss.rpt not present: `tclsh flow/energy.tcl tap_1 ss` was not run for this datasheet.

Written by: tclsh flow/writers.tcl datasheet tap_1 (commit d2c25a2, with uncommitted changes in flow/ cells/ tech/).
