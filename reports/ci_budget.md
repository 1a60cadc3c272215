# CI stage times

Run: `.ci/run` on a fresh clone of commit 32b2b9c, under `taskset -c 0,1` (2 cores), with an empty HOME and `CI=true`, on 2026-12-19. It ended in `SIGNOFF OPEN` with exit status 0, 38.9 s of wall time in all.

| Stage | What runs | 2 cores | Plan's budget (2 cores) |
|---|---|---|---|
| venv | fresh venv, klayout and pytest from PyPI | 17 s | 3 min |
| test | pytest, 50 tests | 1 s | 2 min |
| views | GDS and LEF of 2 cells | 1 s | 3 min for all cells |
| signoff | `make`, which runs `signoff run signoff/mosaic.toml` whole | 20 s | not set yet |

Signoff runs its checks side by side, so their times add up to more than the stage. Seconds per check, from `build/signoff/mosaic/report.json` of the same run:

| Check | Status | Seconds |
|---|---|---|
| abutment | pass | 18.3 |
| logic | pass | 11.4 |
| drc | pass | 9.7 |
| lef | pass | 2.9 |
| lvs | pass | 2.1 |
| original | pass | 2.1 |
| pex | pass | 2.0 |
| rebuilt | pass | 0.2 |
| lock | pass | 0.0 |
| liberty, arcs, routed, spec | open | 0.0 |

Characterisation, the routed block and the strike and write benches are not built yet, so their stages do not run.

## Areas

From the same run (`area_um2` figures), beside the areas in the kit's Liberty:

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|
| `mw_mux2_1` | 9 | 11.2608 | `sky130_fd_sc_hd__mux2_1` | 11.2608 |
| `mw_einvp_1` | 4 | 5.0048 | `sky130_fd_sc_hd__einvp_1` | 6.256 |

`mw_mux2_1` is exactly as large as the kit's cell (9 sites both) and `mw_einvp_1` is one site smaller (4 against 5).
