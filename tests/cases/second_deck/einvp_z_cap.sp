mw_einvp_1 Z capacitance with TE low, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_einvp_1.spice
.temp 25

.param vdd = 1.8
.param slew = 100p
.param ramp = {slew / 0.6}
.param rise_start = 200p
.param fall_start = {rise_start + ramp + 2n}
.param stop = {fall_start + ramp + 100p}
.csparam rise_start = {rise_start}
.csparam rise_end = {rise_start + ramp}
.csparam fall_start = {fall_start}
.csparam fall_end = {fall_start + ramp}

vpwr vpwr 0 {vdd}
vhigh high 0 {vdd}

* one copy for each level of A, each with its own Z source
vz0 z0 0 pwl(0 0 {rise_start} 0 {rise_start + ramp} {vdd} {fall_start} {vdd} {fall_start + ramp} 0)
x0 0 0 0 0 vpwr vpwr z0 mw_einvp_1
vz1 z1 0 pwl(0 0 {rise_start} 0 {rise_start + ramp} {vdd} {fall_start} {vdd} {fall_start + ramp} 0)
x1 high 0 0 0 vpwr vpwr z1 mw_einvp_1

.tran 1p {stop}

.control
set num_threads=1
run
foreach level 0 1
  meas tran q_rise integ i(vz$level) from=$&rise_start to=$&rise_end
  meas tran q_fall integ i(vz$level) from=$&fall_start to=$&fall_end
  let c_rise = -q_rise / 1.8
  let c_fall = q_fall / 1.8
  echo "rise_a$level = $&c_rise"
  echo "fall_a$level = $&c_fall"
end
.endc
.end
