# Read-out block

`readout` is the first placed-and-routed block built from our cells. It holds eight bits in a chain of kit enable flip-flops (`sky130_fd_sc_hd__edfxtp_1`) and reads one of them at a time over a shared tri-state bus. Each of four `mw_mux2_1` picks one bit of a pair, and each of four `mw_einvp_1` drives its pick, inverted, onto the bus net `bus_n`. A kit decoder (`nor2_1`, two `and2b_1`, `and2_1`) turns the address into four one-hot enables, which are registered before they reach the drivers' TE pins, so exactly one driver is on in every cycle. A kit inverter restores the polarity and a flip-flop takes the bit out.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | clock, 10 ns period in `readout.sdc` |
| `shift` | input | while high, the chain shifts `din` into `bits[0]` and every bit one place up |
| `din` | input | serial data |
| `addr[1:0]` | input | pair to read (word `addr` holds `bits[2*addr]` and `bits[2*addr+1]`) |
| `sel` | input | bit of the pair, high for the odd bit |
| `dout` | output | `bits[2*addr+sel]`, two clock edges after `addr` and `sel` are applied |

After eight shifts the first bit shifted in sits in `bits[7]`. For example, shifting in 1, 0, 1, 1, 0, 0, 1, 0 and then reading with `addr = 3`, `sel = 1` returns the first 1.

The enables are registered after the decoder, so they change together at a clock edge and the decoder's glitches never reach the bus. Two drivers can overlap only by the difference between two flip-flops' clock-to-output delays.

## Running it

    make views
    make lib
    make block

`make block` needs `build/lib/mosaic_warden__tt_025C_1v80.lib` (the block's timing corner) and stops with a message naming it when it is missing. It then empties `build/block`, copies the flow's sky130hd platform into `build/block/platform`, runs OpenROAD flow scripts up to `finish` and copies `6_final.odb` and `6_final.gds` from `build/block/results` to `build/block`. The flow writes its logs, reports and objects under `build/block` as well. The cell GDS and the Liberty are prerequisites, so make rebuilds them first when their sources have changed, and the run then includes the characterisation.

| File | Contents |
|---|---|
| `readout.v` | the mapped netlist, given to the flow as `SYNTH_NETLIST_FILES` |
| `readout.sdc` | clock, port delays, input driver and output load |
| `config.mk` | the flow's design configuration |
| `preserve.tcl` | marks our cells and `bus_n` dont-touch after the netlist is read |
| `block.mk` | the `make block` rule, included by the top-level Makefile |

Yosys is skipped because it refuses a net with several tri-state drivers and deletes cells that have no signal pins. Our LEF, Liberty and GDS are added to the platform with `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS` and `ADDITIONAL_GDS`. The platform's tap script is used unchanged. It places `sky130_fd_sc_hd__tapvpwrvgnd_1` in a checkerboard with a distance of 14 um, staggered from row to row.

`preserve.tcl` exists because the resizer may treat our cells as interchangeable with kit cells of the same function and swap them out. It also stops `repair_design` from buffering the four-driver bus. OpenROAD's `global_connect` skips dont-touch instances, so the script joins VPWR, VPB, VGND and VNB to VDD and VSS before it marks them. Without that step our cells' supply pins stay unconnected and LVS fails.

The detailed router's seed is fixed (`OR_SEED = 1`). Two runs from an empty `build/block`, made on an earlier form of the netlist whose enables were not yet registered, gave the same database at every stage.

## Results

All figures come from one run of `taskset -c 0,1 make block` on the Liberty that `make lib` wrote, followed by `signoff run signoff/mosaic.toml --only routed -v`, whose `[routed]` section reads `build/block/6_final.odb` and `6_final.gds`.

| Figure | Value |
|---|---|
| run time on 2 cores | 3 min 0 s, with the characterisation at tt that the changed Makefile asked for |
| instances | 194 |
| logic instances | 37 (27 from `readout.v`, 3 clock buffers and 1 clock inverter from CTS, 6 port buffers) |
| taps and fillers | 16 and 141 |
| die | 42.91 um x 42.91 um |
| core | 38.18 um x 38.08 um |
| design area | 561 um2, 39% of the core |
| `check_placement` (detailed placement) | 0 cells in wrong regions, 0 row and 0 site alignment problems |
| detailed route | 0 violations after the last iteration |
| worst setup slack | 6.64 ns |
| hold violations | 0 |
| signoff routed | 5 of 5 items passed: both cells used as now drawn, LVS 589 devices match, Magic and KLayout DRC clean |
