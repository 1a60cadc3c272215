# CI stage times

Run: `.ci/run` on a fresh clone of commit c96dd54, under `taskset -c 0,1` (2 cores), with an empty HOME and `CI=true`, on 2026-12-20. It ended in `SIGNOFF OPEN` with exit status 0, 778 s of stage time in all (about 13 minutes).

| Stage | What runs | 2 cores | Plan's budget (2 cores) |
|---|---|---|---|
| venv | fresh venv, klayout and pytest from PyPI | 20 s | 3 min |
| views | GDS and LEF of 4 cells | 3 s | 3 min for all cells |
| lib | extraction, characterisation of 4 cells at 2 corners, Liberty, specify blocks | 376 s | 12 min for all cells |
| sheets | side-by-side bench against the kit cells at tt, datasheets | 90 s | not set |
| block | the read-out block through OpenROAD flow scripts to `finish` | 91 s | 8 min |
| test | pytest, 298 tests, with the second-deck ngspice runs | 158 s | 2 min |
| signoff | `make`, which finds everything built and runs `signoff run signoff/mosaic.toml` whole | 40 s | not set |

The DICE latch takes most of the lib stage. Its deck runs about 400 transient runs a corner, most of them in the setup, hold and pulse-width searches, and took 95 s at tt and 110 s at ss on one core in a run on the schematic. The test stage is over its budget by 38 s. In a later `pytest --durations=12` run on 2 cores on commit c563221, whose code is that of c96dd54, the new ngspice tests of the latch took about 57 s between them: the bench's switch-latch case 17 s, the second deck 13 s, each of the two searches on an RC 8.5 s, and the sizing bench's sense check 9.6 s.

Signoff runs its checks side by side, so their times add up to more than the stage. Seconds per check, from `build/signoff/mosaic/report.json` of the same run:

| Check | Status | Seconds |
|---|---|---|
| arcs | pass | 36.5 |
| logic | pass | 29.2 |
| abutment | pass | 25.4 |
| routed | pass | 23.5 |
| drc | pass | 14.7 |
| lvs | pass | 5.8 |
| pex | pass | 5.8 |
| lef | pass | 5.6 |
| liberty | pass | 4.0 |
| original | pass | 2.4 |
| rebuilt | pass | 2.1 |
| spec | open | 0.2 |
| lock | pass | 0.1 |

The strike and write benches and the kit's checks are not built yet, so their stages do not run.

## Areas

From the same run (`area_um2` figures), beside the areas in the kit's Liberty:

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|
| `mw_mux2_1` | 9 | 11.2608 | `sky130_fd_sc_hd__mux2_1` | 11.2608 |
| `mw_einvp_1` | 4 | 5.0048 | `sky130_fd_sc_hd__einvp_1` | 6.256 |
| `mw_inv_1` | 3 | 3.7536 | `sky130_fd_sc_hd__inv_1` | 3.7536 |
| `mw_dicelatch_1` | 26 | 32.5312 | `sky130_fd_sc_hd__dlxtp_1` | 15.0144 |

`mw_mux2_1` and `mw_inv_1` are exactly as large as the kit's cells and `mw_einvp_1` is one site smaller. `mw_dicelatch_1` is 2.17 times the kit's latch: it has 28 transistors against 18, and its four storage nodes are drawn at least 1.0 um apart (*Row plan and the first cells*, section mw_dicelatch_1). The routed block of the same run has 203 instances (`routed_instances`).
