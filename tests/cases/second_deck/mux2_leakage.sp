mw_mux2_1 leakage power of every input state, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_mux2_1.spice
.temp 25

.param vdd = 1.8

* At the default gmin of 1e-12 S, the conductance ngspice places across every junction carries
* more current than the devices leak. We lower it until the figure no longer moves.
.option gmin = 1e-16

vhigh high 0 {vdd}

* one copy for each state, named A0 A1 S, with VPWR and VPB on its own source; X is open
vdd000 vdd000 0 {vdd}
x000 0 0 0 0 0 vdd000 vdd000 x000 mw_mux2_1
vdd001 vdd001 0 {vdd}
x001 0 0 high 0 0 vdd001 vdd001 x001 mw_mux2_1
vdd010 vdd010 0 {vdd}
x010 0 high 0 0 0 vdd010 vdd010 x010 mw_mux2_1
vdd011 vdd011 0 {vdd}
x011 0 high high 0 0 vdd011 vdd011 x011 mw_mux2_1
vdd100 vdd100 0 {vdd}
x100 high 0 0 0 0 vdd100 vdd100 x100 mw_mux2_1
vdd101 vdd101 0 {vdd}
x101 high 0 high 0 0 vdd101 vdd101 x101 mw_mux2_1
vdd110 vdd110 0 {vdd}
x110 high high 0 0 0 vdd110 vdd110 x110 mw_mux2_1
vdd111 vdd111 0 {vdd}
x111 high high high 0 0 vdd111 vdd111 x111 mw_mux2_1

.control
set num_threads=1
op
foreach state 000 001 010 011 100 101 110 111
  let power = -1.8 * i(vdd$state)
  echo "leakage_$state = $&power"
end
.endc
.end
