# mosaic-warden

mosaic-warden is a library of radiation-tolerant standard cells for SKY130, drawn for the rows of sky130_fd_sc_hd, together with a Python QA kit on klayout.db that checks whether a cell library is fit for a routed block. The centre of the library is the Hydra-DICE latch of *Design of Triple-Node-Upset Self-Recovery Latch in 32nm CMOS Technology*, re-sized for SKY130 and struck node by node on its extracted netlist. Every cell is drawn by our own layout script from our own PCells (`src/mosaic_warden/pcells`), and its LEF is written by Magic from that layout. The first cells are `mw_mux2_1`, a transmission-gate 2:1 mux with a buffered output, and `mw_einvp_1`, a tri-state inverter enabled by TE high.

| Cell | Function | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|
| `mw_mux2_1` | X = S ? A1 : A0 | 9 | 11.2608 | `sky130_fd_sc_hd__mux2_1` | 11.2608 |
| `mw_einvp_1` | Z = !A while TE is high | 4 | 5.0048 | `sky130_fd_sc_hd__einvp_1` | 6.256 |

Our areas are the `area_um2` figures of the signoff run recorded in `reports/ci_budget.md`. The kit's areas are those of its Liberty.

## Set-up

The project needs the tools of this machine kind on PATH: Magic, Netgen, ngspice, KLayout, OpenROAD and `signoff`, with `PDK_ROOT` pointing at a folder that holds `sky130A`. `signoff` is the project's sign-off tool: it judges what the project builds and builds nothing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Python packages (klayout, pytest) are installed into `.venv` by the Makefile.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every listed cell (GDS into `build/gds`, LEF into `build/lef`), then runs `signoff run signoff/mosaic.toml` |
| `make test` | runs the tests with pytest |

Other targets are `make views` (GDS and LEF only) and `make clean`. The committed LEF files in `lef/` are copies of the built ones, and signoff's rebuilt check fails when they differ, so after a layout change copy `build/lef/CELL.lef` over `lef/CELL.lef`.

## Layout

| Path | Contents |
|---|---|
| `cells/CELL/` | definition (`cell.toml`), schematic (`CELL.cdl`), layout script (`CELL.py`), Verilog model |
| `src/mosaic_warden/tech.py` | SKY130 layers, rules, row bands and our row plan |
| `src/mosaic_warden/pcells/` | PCells: MOS finger stack, poly contact, contact arrays, row frame with rails, taps |
| `magic/lef.tcl` | Magic script that writes a cell's LEF |
| `lef/` | committed LEF views and the `mw_dbl` site |
| `signoff/` | `mosaic.toml`, the locked `mosaic.limits.toml` and the open items in `pending` |
| `doc/` | design notes and the design review table |
| `reports/` | short committed reports |
