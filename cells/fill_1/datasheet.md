# fill_1

**Function.** Filler, no logic and no devices. DC role: continues the VPWR/VGND rails and the wells
across gaps in a row.

## Ports

| port | direction | role |
|---|---|---|
| VPWR | inout | supply |
| VGND | inout | ground |
| VPB | inout | n-well bias |
| VNB | inout | p-substrate bias |

## Size

0.480 x 3.330 um (1.598 um^2, 1 sites of 0.48 um),
read from build/fill_1/fill_1.lef (written by flow/layout.tcl).

## Devices

From build/fill_1/fill_1.spice: 0 devices.

## Simulation reports

- tt: build/fill_1/sim_tt.rpt not present: `tclsh flow/sim.tcl fill_1 tt` was not run for this datasheet.
- tt: build/fill_1/energy_tt.rpt not present: `tclsh flow/energy.tcl fill_1 tt` was not run for this datasheet.
- ss: build/fill_1/sim_ss.rpt not present: `tclsh flow/sim.tcl fill_1 ss` was not run for this datasheet.
- ss: build/fill_1/energy_ss.rpt not present: `tclsh flow/energy.tcl fill_1 ss` was not run for this datasheet.

Written by: tclsh flow/writers.tcl datasheet fill_1 (commit d2c25a2, with uncommitted changes in flow/ cells/ tech/).
