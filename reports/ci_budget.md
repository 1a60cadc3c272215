# CI stage times

Run C4: `.ci/run` on a fresh clone of commit d117fb4, under `taskset -c 0,1` (2 cores), with an empty HOME and `CI=true`, on 2026-12-20. It holds the Hydra-DICE latch's schematic, sizing bench and datasheet support, but not the cell itself, which has no layout yet, so no stage characterises or signs it off. It ended in `SIGNOFF OPEN` with exit status 0, 534 s of stage time in all (about 9 minutes).

| Stage | What runs | 2 cores | Plan's budget (2 cores) |
|---|---|---|---|
| venv | fresh venv, klayout and pytest from PyPI | 13 s | 3 min |
| views | GDS and LEF of 4 cells | 2 s | 3 min for all cells |
| lib | extraction, characterisation of 4 cells at 2 corners, Liberty, specify blocks | 293 s | 12 min for all cells |
| sheets | side-by-side bench against the kit cells at tt, datasheets | 54 s | not set |
| block | the read-out block through OpenROAD flow scripts to `finish` | 54 s | 8 min |
| test | pytest, 468 passed and 2 expected failures | 92 s | 2 min |
| signoff | `make`, which finds everything built and runs `signoff run signoff/mosaic.toml` whole | 26 s | 10 min for the strike and write benches, the rest not set |

Seconds per check in signoff, from `build/signoff/mosaic/report.json` of run C4: arcs 24.0, logic 19.7, spec 18.6, routed 17.1, abutment 16.0, drc 12.0, lvs 2.5, pex 2.5, lef 1.8, liberty 1.7, original 1.4, rebuilt 0.2.

The Hydra-DICE latch's characterisation was timed on its schematic, copied in as a stand-in for the extracted netlist, with the characteriser of commit 7428f4a, pinned to 4 cores that other runs were also using: 694 s and 596 ngspice runs at tt_025C_1v80, 758 s and 644 runs at ss_100C_1v60, one process a corner. That is 3.6 times the DICE latch's deck at tt on the same machine (191 s, 570 runs). With both corners in parallel it alone would fill about 13 minutes of the lib stage on 2 cores, over the plan's 12 minutes for all cells. The hold searches take 604 s of the 694 s at tt, because they run at the 2 ps cap from the start of each run. The drawn cell will be slower, since the extracted netlist adds its parasitics.

## Run C3

`.ci/run` on a fresh clone of commit 1ccd2e0, under `taskset -c 0,1` (2 cores), with an empty HOME and `CI=true`, on 2026-12-20. It is the first run of the DICE latch with its input stage and of the characteriser that judges every storage node. It ended in `SIGNOFF OPEN` with exit status 0, 525 s of stage time in all (about 9 minutes).

| Stage | What runs | 2 cores | Plan's budget (2 cores) |
|---|---|---|---|
| venv | fresh venv, klayout and pytest from PyPI | 10 s | 3 min |
| views | GDS and LEF of 4 cells | 2 s | 3 min for all cells |
| lib | extraction, characterisation of 4 cells at 2 corners, Liberty, specify blocks | 313 s | 12 min for all cells |
| sheets | side-by-side bench against the kit cells at tt, datasheets | 44 s | not set |
| block | the read-out block through OpenROAD flow scripts to `finish` | 44 s | 8 min |
| test | pytest, 398 passed and 2 expected failures | 84 s | 2 min |
| signoff | `make`, which finds everything built and runs `signoff run signoff/mosaic.toml` whole | 28 s | 10 min for the strike and write benches, the rest not set |

The stages that this run did not change (sheets, block) took half as long as in run C2, so the machine under the two cores was faster than that run's, and the figures of the two runs compare only roughly. The DICE latch's hold searches now run at a 2 ps cap (*Characterisation*, section Latches). Its deck took 4 minutes a corner on this machine, with the two corners in parallel on otherwise idle cores, in `make -j2` of the two characterisations on the working tree that became commit ccc3596.

Seconds per check in signoff, from `build/signoff/mosaic/report.json` of run C3: arcs 26.2, logic 21.6, spec 20.8, routed 20.1, abutment 13.8, drc 6.9, lvs 2.4, pex 2.4, lef 1.7, original 1.5, liberty 1.4, rebuilt 1.0. The strike campaign `seu_dice` in the spec check took 7.6 s of CPU at tt and 6.6 s at ss.

The routed block of run C3 has 204 instances (`routed_instances`). The areas are those of run C2 below, because no cell changed its width. `mw_dicelatch_1` now has 30 transistors against the kit latch's 18.

## Run C2

Run C2: `.ci/run` on a fresh clone of commit fb21861, under `taskset -c 0,1` (2 cores), with an empty HOME and `CI=true`, on 2026-12-20. It ended in `SIGNOFF OPEN` with exit status 0, 789 s of stage time in all (about 13 minutes).

| Stage | What runs | 2 cores | Plan's budget (2 cores) |
|---|---|---|---|
| venv | fresh venv, klayout and pytest from PyPI | 14 s | 3 min |
| views | GDS and LEF of 4 cells | 3 s | 3 min for all cells |
| lib | extraction, characterisation of 4 cells at 2 corners, Liberty, specify blocks | 350 s | 12 min for all cells |
| sheets | side-by-side bench against the kit cells at tt, datasheets | 95 s | not set |
| block | the read-out block through OpenROAD flow scripts to `finish` | 104 s | 8 min |
| test | pytest, 334 passed and 2 expected failures, with the second-deck ngspice runs | 167 s | 2 min |
| signoff | `make`, which finds everything built and runs `signoff run signoff/mosaic.toml` whole, the strike and write benches of the DICE latch included | 56 s | 10 min for the strike and write benches, the rest not set |

The DICE latch takes most of the lib stage. Its deck runs about 400 transient runs a corner, most of them in the setup, hold and pulse-width searches, and took 95 s at tt and 110 s at ss on one core in a run on the schematic. The test stage is over its budget by 47 s. In a `pytest --durations=12` run on 2 cores on commit c563221, the ngspice tests of the latch took about 57 s between them: the bench's switch-latch case 17 s, the second deck 13 s, each of the two searches on an RC 8.5 s, and the sizing bench's sense check 9.6 s. The strike tests of `tests/test_strike_sim.py` took 16 to 21 s in whole-file runs on this machine's idle cores, 7 s of it the second deck's `.lib` read of the models.

Signoff runs its checks side by side, so their times add up to more than the stage. Seconds per check, from `build/signoff/mosaic/report.json` of the same run:

| Check | Status | Seconds |
|---|---|---|
| arcs | pass | 52.9 |
| logic | pass | 44.3 |
| spec | open | 40.8 |
| routed | pass | 39.7 |
| abutment | pass | 26.5 |
| drc | pass | 14.6 |
| lvs | pass | 5.7 |
| pex | pass | 5.7 |
| lef | pass | 4.8 |
| original | pass | 4.2 |
| liberty | pass | 2.4 |
| rebuilt | pass | 1.9 |
| lock | pass | 0.0 |

The spec check holds the strike campaign `seu_dice` and the write bench `write_dice` at both corners. The campaign took 13.2 s of CPU at tt and 11.0 s at ss, in two ngspice processes a corner (*Strike study*, section Cost). The signoff stage of the run on commit c96dd54, before these benches, was 40 s. The kit's checks and the Hydra-DICE benches are not built yet, so their stages do not run.

### Areas

From the same run (`area_um2` figures), beside the areas in the kit's Liberty:

| Cell | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|
| `mw_mux2_1` | 9 | 11.2608 | `sky130_fd_sc_hd__mux2_1` | 11.2608 |
| `mw_einvp_1` | 4 | 5.0048 | `sky130_fd_sc_hd__einvp_1` | 6.256 |
| `mw_inv_1` | 3 | 3.7536 | `sky130_fd_sc_hd__inv_1` | 3.7536 |
| `mw_dicelatch_1` | 26 | 32.5312 | `sky130_fd_sc_hd__dlxtp_1` | 15.0144 |

`mw_mux2_1` and `mw_inv_1` are exactly as large as the kit's cells and `mw_einvp_1` is one site smaller. `mw_dicelatch_1` is 2.17 times the kit's latch: it has 28 transistors against 18, and its four storage nodes are drawn at least 1.0 um apart (*Row plan and the first cells*, section mw_dicelatch_1). The routed block of the same run has 203 instances (`routed_instances`).
