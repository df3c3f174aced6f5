# Floorplan of lna_wake

The sequencer had 69 standard cells (1,121 um2) when this was found; with N_SETTLE at 44 it has 64 (1,101 um2). The first floorplan gave it a 50 um square core, and the stock power grid of the ihp-sg13g2 platform stopped with PDN-0185: its TopMetal1 straps (13.6 um offset, 40 um across the pair) did not fit. The die is therefore 100 um square with a 59.5 um by 56.7 um core (3,375 um2), a third full, rather than a power grid of the project's own. The area of the sequencer is set by that grid, not by its cells.

ORFS does not rebuild when `flow/config.mk` changes: after an edit, remove `build/flow` or run `bash flow/run.sh clean_all`.

## The flow under a parallel make

When `make test` began to build pytest, the layout and the gate netlist side by side (`make -j 3`), the stock flow's make inherited the parent's jobserver and stopped on its first step with "No rule to make target .../2_1_floorplan.sdc". Its makefile builds one step at a time. `flow/run.sh` now clears MAKEFLAGS and calls it with -j1, and the flow runs beside pytest and the layout (a clean clone's `.ci/run`).
