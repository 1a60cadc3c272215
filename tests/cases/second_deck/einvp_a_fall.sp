mw_einvp_1 A falling, Z rising, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_einvp_1.spice
.temp 25

.param vdd = 1.8
.param slew = 100p
.param load = 5f
.param ramp = {slew / 0.6}
.param start = 200p
.param stop = {start + ramp + 2n + load * 300k}

xdut a te 0 0 vpwr vpwr z mw_einvp_1
vpwr vpwr 0 {vdd}
va a 0 pwl(0 {vdd} {start} {vdd} {start + ramp} 0)
vte te 0 {vdd}
cload z 0 {load}

.tran 1p {stop}

.control
set num_threads=1
run
meas tran slew_z trig v(z) val=0.36 rise=1 targ v(z) val=1.44 rise=1
echo "rise_transition = $&slew_z"
.endc
.end
