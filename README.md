# mosaic-warden

mosaic-warden is a library of radiation-tolerant standard cells for SKY130, drawn for the rows of sky130_fd_sc_hd, together with a Python QA kit on klayout.db that checks whether a cell library is fit for a routed block. The centre of the library is the Hydra-DICE latch of *Design of Triple-Node-Upset Self-Recovery Latch in 32nm CMOS Technology*, re-sized for SKY130 and struck node by node on its extracted netlist. Every cell is drawn by our own layout script from our own PCells (`src/mosaic_warden/pcells`), and its LEF is written by Magic from that layout. The cells so far are `mw_mux2_1`, a transmission-gate 2:1 mux with a buffered output, `mw_einvp_1`, a tri-state inverter enabled by TE high, the inverter `mw_inv_1`, and `mw_dicelatch_1`, a DICE latch that is transparent while GATE is high.

| Cell | Function | Sites | Area (um2) | Kit cell | Kit area (um2) |
|---|---|---|---|---|---|
| `mw_mux2_1` | X = S ? A1 : A0 | 9 | 11.2608 | `sky130_fd_sc_hd__mux2_1` | 11.2608 |
| `mw_einvp_1` | Z = !A while TE is high | 4 | 5.0048 | `sky130_fd_sc_hd__einvp_1` | 6.256 |
| `mw_inv_1` | Y = !A | 3 | 3.7536 | `sky130_fd_sc_hd__inv_1` | 3.7536 |
| `mw_dicelatch_1` | Q = D while GATE is high, held while GATE is low | 26 | 32.5312 | `sky130_fd_sc_hd__dlxtp_1` | 15.0144 |

Our areas are the `area_um2` figures of the signoff run recorded in `reports/ci_budget.md`. The kit's areas are those of its Liberty.

## Set-up

The project needs the tools of this machine kind on PATH: Magic, Netgen, ngspice, KLayout, OpenROAD, Yosys and `signoff`, with `PDK_ROOT` pointing at a folder that holds `sky130A` and `FLOW_HOME` at the OpenROAD flow scripts. `signoff` is the project's sign-off tool: it judges what the project builds and builds nothing. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Python packages (klayout, pytest) are installed into `.venv` by the Makefile.

## Commands

| Command | What it does |
|---|---|
| `make` | builds every view of every listed cell and the routed block, then runs `signoff run signoff/mosaic.toml` |
| `make test` | runs the tests with pytest, after building the Liberty that some of them read |

The views can be built one kind at a time:

| Target | Output |
|---|---|
| `make views` | GDS into `build/gds`, LEF into `build/lef` |
| `make lib` | extracted netlists into `build/extracted`, Liberty of both corners into `build/lib` |
| `make verilog` | the Verilog models with their specify blocks, into `build/verilog` |
| `make datasheets` | the side-by-side bench against the kit cells and the datasheets, into `build/datasheets` |
| `make block` | the routed block of `block/`, into `build/block` |

The Liberty covers exactly the two corners of the specification, tt_025C_1v80 and ss_100C_1v60, and the second is not a slow bound. At 1.6 V the hvt devices are slower cold than hot, so slow silicon at 25 C is slower than ss_100C_1v60, and there the DICE latch fails that Liberty's setup, hold and GATE pulse width (*Characterisation* in `doc/`).

A datasheet puts our cell beside the kit counterpart named in its `cell.toml`. A cell can also name cells of ours in `compare_with` (the Hydra-DICE latch names `mw_dicelatch_1`). Each of them gets columns of its own, with figures from its own side-by-side result (`build/compare/CELL__tt_025C_1v80.json`) and from our Liberty.

The sizing runs of the latches on their schematics (*DICE latch sizing* and *Hydra-DICE latch sizing* in `doc/`) are `.venv/bin/python -m mosaic_warden.seu.candidates`, which opens every (W, L) candidate in every model section, then `.venv/bin/python -m mosaic_warden.seu.sizing CELL`, which refuses a device that the first one dropped. For the Hydra-DICE latch it also strikes the contested triples in the weak-NMOS section. `--charge-fc 80 --chosen-only` repeats the chosen sizes' cases at another strike charge. Decks and results go to `build/sizing`.

The strike campaign and the write bench (*Strike study* in `doc/`) run inside `signoff run` as the benches `seu_dice` and `write_dice`, at every corner on the extracted netlist. They can also be run alone at a corner of the specification, with their decks, logs and per-case tables in `build/seu/CELL/CORNER`:

| Command | What it does |
|---|---|
| `.venv/bin/mosaic-warden strike mw_dicelatch_1 --corner tt_025C_1v80` | every single, pair and triple of storage nodes and every periphery net, struck at both stored values |
| `.venv/bin/mosaic-warden strike mw_dicelatch_1 --corner tt_025C_1v80 --cases N1+N3/0,P2B/1` | the named cases alone (struck nets, then the stored value, which is the value on N2 and N4) |
| `.venv/bin/mosaic-warden write mw_dicelatch_1 --corner tt_025C_1v80` | each value written over the other with D driven by `mw_inv_1` |
| `.venv/bin/python -m mosaic_warden.seu.summary build/signoff/mosaic/spec --run RUN` | `reports/strike_summary.md` from the benches of a signoff run |

Every generated view is written under `build/` and never over a committed file. The committed copies (`lef/`, `lib/`, the Verilog models and datasheets in `cells/CELL/`) are held equal to the built ones by signoff's rebuilt check, so after a change copy the built file over the committed one. `make clean` removes `build/`.

## Layout

| Path | Contents |
|---|---|
| `cells/CELL/` | definition (`cell.toml`), schematic (`CELL.cdl`), layout script (`CELL.py`), Verilog model, datasheet |
| `src/mosaic_warden/characterise/` | the characteriser, Liberty reader and writer, and the specify writer |
| `src/mosaic_warden/compare.py`, `datasheet.py` | the side-by-side bench against the kit cells and the datasheet writer |
| `src/mosaic_warden/devices.py` | the core, gating and periphery transistors of a latch schematic |
| `src/mosaic_warden/seu/` | the strike source, the strike campaign, the write bench, the strike summary, the candidate screen and the sizing runs of the latches |
| `src/mosaic_warden/config.py` | the reader of the corners of the signoff configuration |
| `src/mosaic_warden/tech.py` | SKY130 layers, rules, row bands and our row plan |
| `src/mosaic_warden/pcells/` | PCells: MOS finger stack, poly contact, contact arrays, row frame with rails, taps |
| `magic/lef.tcl` | Magic script that writes a cell's LEF |
| `lef/`, `lib/` | committed LEF and Liberty views, and the `mw_dbl` site |
| `block/` | the routed block: structural netlist, constraints and flow configuration |
| `signoff/` | `mosaic.toml`, the locked `mosaic.limits.toml` and the open items in `pending` |
| `doc/` | design notes, the strike study and the design review table |
| `reports/` | short committed reports: CI stage times and the strike summary |
