mw_mux2_1 A0 to X falling, internal energy, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_mux2_1.spice
.temp 25

.param vdd = 1.8
.param slew = 100p
.param load = 5f
.param ramp = {slew / 0.6}
.param start = 200p
.param stop = {start + ramp + 2n + load * 300k}
.csparam start = {start}
.csparam stop = {stop}

xdut a0 0 0 0 0 vpwr vpb x mw_mux2_1
vpwr vpwr 0 {vdd}
vpb vpb 0 {vdd}
va0 a0 0 pwl(0 {vdd} {start} {vdd} {start + ramp} 0)
cload x 0 {load}

.tran 1p {stop}

.control
set num_threads=1
run
let supply = -(i(vpwr) + i(vpb))
meas tran charge integ supply from=$&start to=$&stop

* the window ends well after X settles, so its length changes little
let window = stop - start
let leak = supply[0]
let energy = 1.8 * charge - 1.8 * leak * window
echo "fall_energy = $&energy"
echo "leakage_current = $&leak"
echo "window = $&window"
.endc
.end
