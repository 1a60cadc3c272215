mw_einvp_1 TE falling, three-state disable, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_einvp_1.spice
.temp 25

.param vdd = 1.8
.param slew = 100p
.param ramp = {slew / 0.6}
.param start = 200p
.param stop = {start + ramp + 2n}

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}
vte te 0 pwl(0 {vdd} {start} {vdd} {start + ramp} 0)

* one copy for each level of A, each with Z held at mid-rail by its own source
vz0 z0 0 {vdd / 2}
x0 0 te 0 0 vpwr vpwr z0 mw_einvp_1
vz1 z1 0 {vdd / 2}
x1 high te 0 0 vpwr vpwr z1 mw_einvp_1

.tran 1p {stop}

.control
set num_threads=1
run

* The current is taken as a share of its value at the operating point, with TE high, so the
* sign of each copy's current drops out.
foreach level 0 1
  let on = i(vz$level)[0]
  let share_a$level = i(vz$level) / on
  meas tran disable_a$level trig v(te) val=0.9 fall=1 targ share_a$level val=0.1 fall=1
  echo "on_current_a$level = $&on"
end

* A = 1 drives Z low, so its disable is 0 to Z (cell_rise)
echo "cell_rise = $&disable_a1"
echo "cell_fall = $&disable_a0"
.endc
.end
