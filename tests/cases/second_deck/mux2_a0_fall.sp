mw_mux2_1 A0 to X falling, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_mux2_1.spice
.temp 25

.param vdd = 1.8
.param slew = 100p
.param load = 5f
.param ramp = {slew / 0.6}
.param start = 200p
.param stop = {start + ramp + 2n + load * 300k}

vpwr vpwr 0 {vdd}
va0 a0 0 pwl(0 {vdd} {start} {vdd} {start + ramp} 0)
vs s 0 0
vhigh high 0 {vdd}

* one copy for each level of A1, the only side input that S = 0 leaves
xlow a0 0 s 0 0 vpwr vpwr xlow mw_mux2_1
cload_low xlow 0 {load}
xhigh a0 high s 0 0 vpwr vpwr xhigh mw_mux2_1
cload_high xhigh 0 {load}

.tran 1p {stop}

.control
set num_threads=1
run
meas tran delay_low trig v(a0) val=0.9 fall=1 targ v(xlow) val=0.9 fall=1
meas tran delay_high trig v(a0) val=0.9 fall=1 targ v(xhigh) val=0.9 fall=1
echo "cell_fall_a1_0 = $&delay_low"
echo "cell_fall_a1_1 = $&delay_high"
.endc
.end
