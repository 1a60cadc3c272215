# Read-out block

`readout` is the first placed-and-routed block built from our cells. It holds eight bits in a chain of kit enable flip-flops (`sky130_fd_sc_hd__edfxtp_1`) and reads one of them at a time over a shared tri-state bus. Each of four `mw_mux2_1` picks one bit of a pair, and each of four `mw_einvp_1` drives its pick, inverted, onto the bus net `bus_n`. A kit decoder (`nor2_1`, two `and2b_1`, `and2_1`) turns the address into four one-hot enables, which are registered before they reach the drivers' TE pins, so exactly one driver is on in every cycle. Our inverter `mw_inv_1` restores the polarity and a flip-flop takes the bit out. A DICE latch, `mw_dicelatch_1`, is transparent while the clock is high and holds the bus bit through the low phase on `status`.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | clock, 10 ns period in `readout.sdc` |
| `shift` | input | while high, the chain shifts `din` into `bits[0]` and every bit one place up |
| `din` | input | serial data |
| `addr[1:0]` | input | pair to read (word `addr` holds `bits[2*addr]` and `bits[2*addr+1]`) |
| `sel` | input | bit of the pair, high for the odd bit |
| `dout` | output | `bits[2*addr+sel]`, two clock edges after `addr` and `sel` are applied |
| `status` | output | the bus bit, following it while `clk` is high and held while `clk` is low |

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
| `cts_release.tcl`, `cts_keep.tcl` | lift the dont-touch of our latches for clock tree synthesis and set it again after |
| `block.mk` | the `make block` rule, included by the top-level Makefile |

Yosys is skipped because it refuses a net with several tri-state drivers and deletes cells that have no signal pins. Our LEF, Liberty and GDS are added to the platform with `ADDITIONAL_LEFS`, `ADDITIONAL_LIBS` and `ADDITIONAL_GDS`. The platform's tap script is used unchanged. It places `sky130_fd_sc_hd__tapvpwrvgnd_1` in a checkerboard with a distance of 14 um, staggered from row to row.

`preserve.tcl` exists because the resizer may treat our cells as interchangeable with kit cells of the same function and swap them out. It also stops `repair_design` from buffering the four-driver bus. OpenROAD's `global_connect` skips dont-touch instances, so the script joins VPWR, VPB, VGND and VNB to VDD and VSS before it marks them. Without that step our cells' supply pins stay unconnected and LVS fails. Clock tree synthesis must join the latch's GATE to a clock buffer, and it may not rewire a dont-touch instance, so `cts_release.tcl` lifts the mark from our latches before CTS and `cts_keep.tcl` sets it again after. Meanwhile the kit's `sky130_fd_sc_hd__dlxtp_1`, the only kit cell with the latch's function and pins, is dont-use, so the resizer has no cell to swap it for.

The detailed router's seed is fixed (`OR_SEED = 1`). Two runs from an empty `build/block`, made on an earlier form of the netlist whose enables were not yet registered, gave the same database at every stage.

## Results

All figures come from one run of `make block` on 8 cores on 2026-12-20, on the Liberty that `make lib` wrote, followed by `signoff run signoff/mosaic.toml`, whose `[routed]` section reads `build/block/6_final.odb` and `6_final.gds`. The 2-core stage time is in `reports/ci_budget.md`.

| Figure | Value |
|---|---|
| instances | 203 |
| logic instances | 38 (28 from `readout.v`, 4 clock buffers from CTS, 6 port buffers) |
| taps and fillers | 16 and 149 |
| die | 44.28 um x 44.28 um |
| core area | 1506 um2 |
| design area | 593 um2 with the taps, 39% of the core |
| detailed placement | 0 cells in wrong regions, 0 row alignment problems |
| detailed route | 0 violations after the last iteration |
| setup | no violation; the latch's D path borrows 1.58 ns of its 5.04 ns, and the shortest clock period is 3.35 ns |
| hold | no violation, worst slack 0.18 ns |
| signoff routed | 7 of 7 items passed: all four of our cells used as now drawn, LVS 620 devices match, Magic and KLayout DRC clean |
