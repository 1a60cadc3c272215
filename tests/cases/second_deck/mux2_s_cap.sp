mw_mux2_1 S pin capacitance, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_mux2_1.spice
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

* one copy for each state of A0 and A1, each with its own S source
vs00 s00 0 pwl(0 0 {rise_start} 0 {rise_start + ramp} {vdd} {fall_start} {vdd} {fall_start + ramp} 0)
x00 0 0 s00 0 0 vpwr vpwr x00 mw_mux2_1
vs01 s01 0 pwl(0 0 {rise_start} 0 {rise_start + ramp} {vdd} {fall_start} {vdd} {fall_start + ramp} 0)
x01 0 high s01 0 0 vpwr vpwr x01 mw_mux2_1
vs10 s10 0 pwl(0 0 {rise_start} 0 {rise_start + ramp} {vdd} {fall_start} {vdd} {fall_start + ramp} 0)
x10 high 0 s10 0 0 vpwr vpwr x10 mw_mux2_1
vs11 s11 0 pwl(0 0 {rise_start} 0 {rise_start + ramp} {vdd} {fall_start} {vdd} {fall_start + ramp} 0)
x11 high high s11 0 0 vpwr vpwr x11 mw_mux2_1

.tran 1p {stop}

.control
set num_threads=1
run
foreach state 00 01 10 11
  meas tran q_rise integ i(vs$state) from=$&rise_start to=$&rise_end
  meas tran q_fall integ i(vs$state) from=$&fall_start to=$&fall_end
  let c_rise = -q_rise / 1.8
  let c_fall = q_fall / 1.8
  echo "rise_$state = $&c_rise"
  echo "fall_$state = $&c_fall"
end
.endc
.end
