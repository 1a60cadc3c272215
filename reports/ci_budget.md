# CI stage times

Run: `.ci/run` on a fresh clone of commit 96bea17, under `taskset -c 0,1` (2 cores), with an empty HOME and `CI=true`, on 2026-12-19. It ended in `SIGNOFF OPEN` with exit status 0, 368 s of stage time in all (about 6.1 minutes).

| Stage | What runs | 2 cores | Plan's budget (2 cores) |
|---|---|---|---|
| venv | fresh venv, klayout and pytest from PyPI | 17 s | 3 min |
| views | GDS and LEF of 2 cells | 2 s | 3 min for all cells |
| lib | extraction, characterisation of 2 cells at 2 corners, Liberty, specify blocks | 101 s | 12 min for all cells |
| sheets | side-by-side bench against the kit cells at tt, datasheets | 57 s | not set |
| block | the read-out block through OpenROAD flow scripts to `finish` | 86 s | 8 min |
| test | pytest, 167 tests, with the second-deck ngspice runs | 81 s | 2 min |
| signoff | `make`, which finds everything built and runs `signoff run signoff/mosaic.toml` whole | 24 s | not set |

Signoff runs its checks side by side, so their times add up to more than the stage. Seconds per check, from `build/signoff/mosaic/report.json` of the same run:

| Check | Status | Seconds |
|---|---|---|
| abutment | pass | 21.5 |
| arcs | pass | 19.7 |
| logic | pass | 14.9 |
| routed | pass | 14.0 |
| drc | pass | 10.4 |
| lef | pass | 4.2 |
| lvs | pass | 2.9 |
| original | pass | 2.8 |
| liberty | pass | 2.8 |
| pex | pass | 2.7 |
| rebuilt | pass | 2.5 |
| lock | pass | 0.4 |
| spec | open | 0.3 |

The strike and write benches and the kit's checks are not built yet, so their stages do not run.

## Areas

From the same run (`area_um2` figures), beside the areas in the kit's Liberty:

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|
| `mw_mux2_1` | 9 | 11.2608 | `sky130_fd_sc_hd__mux2_1` | 11.2608 |
| `mw_einvp_1` | 4 | 5.0048 | `sky130_fd_sc_hd__einvp_1` | 6.256 |

`mw_mux2_1` is exactly as large as the kit's cell (9 sites both) and `mw_einvp_1` is one site smaller (4 against 5). The routed block of the same run has 194 instances (`routed_instances`).
