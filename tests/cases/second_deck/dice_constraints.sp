mw_dicelatch_1 setup and hold of D rising and the pulse width that writes 0, at the fastest slews, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_dicelatch_1.spice
.temp 25

.param vdd = 1.8
.param slew = 10p
.param ramp = {slew / 0.6}
.param load = 0.5f
.param setup = 0
.param hold = 0
.param pulse = 0
.param past = 5p
.param far = 2n
.param moved = 1n
.param stop = 5n

vpwr vpwr 0 {vdd}

* setup: D rises at 1 ns, GATE falls far after it, at the setup time and just short of it
vd_setup d_setup 0 pwl(0 0 {moved - ramp / 2} 0 {moved + ramp / 2} {vdd})
vg_setup_far g_setup_far 0 pwl(0 {vdd} {moved + far - ramp / 2} {vdd} {moved + far + ramp / 2} 0)
vg_setup_at g_setup_at 0 pwl(0 {vdd} {moved + setup - ramp / 2} {vdd} {moved + setup + ramp / 2} 0)
vg_setup_past g_setup_past 0 pwl(0 {vdd} {moved + setup - past - ramp / 2} {vdd} {moved + setup - past + ramp / 2} 0)
xsetup_far d_setup g_setup_far q_setup_far 0 0 vpwr vpwr mw_dicelatch_1
xsetup_at d_setup g_setup_at q_setup_at 0 0 vpwr vpwr mw_dicelatch_1
xsetup_past d_setup g_setup_past q_setup_past 0 0 vpwr vpwr mw_dicelatch_1
c_setup_far q_setup_far 0 {load}
c_setup_at q_setup_at 0 {load}
c_setup_past q_setup_past 0 {load}

* hold: a stored 0, GATE falls at 1 ns, D rises at the hold time after it and just before
vg_hold g_hold 0 pwl(0 {vdd} {moved - ramp / 2} {vdd} {moved + ramp / 2} 0)
vd_hold_at d_hold_at 0 pwl(0 0 {moved + hold - ramp / 2} 0 {moved + hold + ramp / 2} {vdd})
vd_hold_past d_hold_past 0 pwl(0 0 {moved + hold - past - ramp / 2} 0 {moved + hold - past + ramp / 2} {vdd})
xhold_at d_hold_at g_hold q_hold_at 0 0 vpwr vpwr mw_dicelatch_1
xhold_past d_hold_past g_hold q_hold_past 0 0 vpwr vpwr mw_dicelatch_1
c_hold_at q_hold_at 0 {load}
c_hold_past q_hold_past 0 {load}

* pulse width: a stored 1 with D already low, GATE rises at 2 ns for a long pulse, the least one and one just
* shorter. Writing 0 puts 1 on N2 and N4, the slower write of this latch, which sets its pulse width.
vd_pulse d_pulse 0 pwl(0 {vdd} {moved - ramp / 2} {vdd} {moved + ramp / 2} 0)
vg_pulse_far g_pulse_far 0 pwl(0 {vdd} {0.5n - ramp / 2} {vdd} {0.5n + ramp / 2} 0 {2n - ramp / 2} 0 {2n + ramp / 2} {vdd}
+ {2n + far - ramp / 2} {vdd} {2n + far + ramp / 2} 0)
vg_pulse_at g_pulse_at 0 pwl(0 {vdd} {0.5n - ramp / 2} {vdd} {0.5n + ramp / 2} 0 {2n - ramp / 2} 0 {2n + ramp / 2} {vdd}
+ {2n + pulse - ramp / 2} {vdd} {2n + pulse + ramp / 2} 0)
vg_pulse_past g_pulse_past 0 pwl(0 {vdd} {0.5n - ramp / 2} {vdd} {0.5n + ramp / 2} 0 {2n - ramp / 2} 0 {2n + ramp / 2} {vdd}
+ {2n + pulse - past - ramp / 2} {vdd} {2n + pulse - past + ramp / 2} 0)
xpulse_far d_pulse g_pulse_far q_pulse_far 0 0 vpwr vpwr mw_dicelatch_1
xpulse_at d_pulse g_pulse_at q_pulse_at 0 0 vpwr vpwr mw_dicelatch_1
xpulse_past d_pulse g_pulse_past q_pulse_past 0 0 vpwr vpwr mw_dicelatch_1
c_pulse_far q_pulse_far 0 {load}
c_pulse_at q_pulse_at 0 {load}
c_pulse_past q_pulse_past 0 {load}

* every storage node is read where the characteriser's run ends (Characterisation, section Latches)
.csparam judge_setup_at = {moved + abs(setup) + 2 * ramp + 1n}
.csparam judge_setup_past = {moved + abs(setup - past) + 2 * ramp + 1n}
.csparam judge_hold_at = {moved + abs(hold) + 2 * ramp + 1n}
.csparam judge_hold_past = {moved + abs(hold - past) + 2 * ramp + 1n}
.csparam judge_pulse_at = {2n + pulse + ramp + 1n}
.csparam judge_pulse_past = {2n + pulse - past + ramp + 1n}

* a 2 ps cap, because the hold glitch on Q is some 50 ps wide and a 10 ps cap steps over its peak
.tran 1p {stop} 0 2p

.control
set num_threads=1
run
* a failed crossing reads as 1 s, a delay far past any limit
let setup_far = 1
let setup_at = 1
let setup_past = 1
meas tran setup_far trig v(d_setup) val=0.9 rise=1 targ v(q_setup_far) val=0.9 rise=1
meas tran setup_at trig v(d_setup) val=0.9 rise=1 targ v(q_setup_at) val=0.9 rise=1
meas tran setup_past trig v(d_setup) val=0.9 rise=1 targ v(q_setup_past) val=0.9 rise=1
meas tran setup_at_end find v(q_setup_at) at=4.9n
meas tran setup_past_end find v(q_setup_past) at=4.9n
meas tran hold_at_peak max v(q_hold_at) from=0.5n to=4.9n
meas tran hold_past_peak max v(q_hold_past) from=0.5n to=4.9n
let pulse_far = 1
let pulse_at = 1
let pulse_past = 1
meas tran pulse_far trig v(g_pulse_far) val=0.9 rise=1 td=1n targ v(q_pulse_far) val=0.9 fall=1
meas tran pulse_at trig v(g_pulse_at) val=0.9 rise=1 td=1n targ v(q_pulse_at) val=0.9 fall=1
meas tran pulse_past trig v(g_pulse_past) val=0.9 rise=1 td=1n targ v(q_pulse_past) val=0.9 fall=1
meas tran pulse_at_end find v(q_pulse_at) at=4.9n
meas tran pulse_past_end find v(q_pulse_past) at=4.9n
meas tran setup_at_n1 find v(xsetup_at.n1) at=$&judge_setup_at
meas tran setup_at_n2 find v(xsetup_at.n2) at=$&judge_setup_at
meas tran setup_at_n3 find v(xsetup_at.n3) at=$&judge_setup_at
meas tran setup_at_n4 find v(xsetup_at.n4) at=$&judge_setup_at
meas tran setup_past_n1 find v(xsetup_past.n1) at=$&judge_setup_past
meas tran setup_past_n2 find v(xsetup_past.n2) at=$&judge_setup_past
meas tran setup_past_n3 find v(xsetup_past.n3) at=$&judge_setup_past
meas tran setup_past_n4 find v(xsetup_past.n4) at=$&judge_setup_past
meas tran hold_at_n1 find v(xhold_at.n1) at=$&judge_hold_at
meas tran hold_at_n2 find v(xhold_at.n2) at=$&judge_hold_at
meas tran hold_at_n3 find v(xhold_at.n3) at=$&judge_hold_at
meas tran hold_at_n4 find v(xhold_at.n4) at=$&judge_hold_at
meas tran hold_past_n1 find v(xhold_past.n1) at=$&judge_hold_past
meas tran hold_past_n2 find v(xhold_past.n2) at=$&judge_hold_past
meas tran hold_past_n3 find v(xhold_past.n3) at=$&judge_hold_past
meas tran hold_past_n4 find v(xhold_past.n4) at=$&judge_hold_past
meas tran pulse_at_n1 find v(xpulse_at.n1) at=$&judge_pulse_at
meas tran pulse_at_n2 find v(xpulse_at.n2) at=$&judge_pulse_at
meas tran pulse_at_n3 find v(xpulse_at.n3) at=$&judge_pulse_at
meas tran pulse_at_n4 find v(xpulse_at.n4) at=$&judge_pulse_at
meas tran pulse_past_n1 find v(xpulse_past.n1) at=$&judge_pulse_past
meas tran pulse_past_n2 find v(xpulse_past.n2) at=$&judge_pulse_past
meas tran pulse_past_n3 find v(xpulse_past.n3) at=$&judge_pulse_past
meas tran pulse_past_n4 find v(xpulse_past.n4) at=$&judge_pulse_past
echo "setup_far = $&setup_far"
echo "setup_at = $&setup_at"
echo "setup_past = $&setup_past"
echo "pulse_far = $&pulse_far"
echo "pulse_at = $&pulse_at"
echo "pulse_past = $&pulse_past"
echo "setup_at_end = $&setup_at_end"
echo "setup_past_end = $&setup_past_end"
echo "hold_at_peak = $&hold_at_peak"
echo "hold_past_peak = $&hold_past_peak"
echo "pulse_at_end = $&pulse_at_end"
echo "pulse_past_end = $&pulse_past_end"
echo "setup_at_n1 = $&setup_at_n1"
echo "setup_at_n2 = $&setup_at_n2"
echo "setup_at_n3 = $&setup_at_n3"
echo "setup_at_n4 = $&setup_at_n4"
echo "setup_past_n1 = $&setup_past_n1"
echo "setup_past_n2 = $&setup_past_n2"
echo "setup_past_n3 = $&setup_past_n3"
echo "setup_past_n4 = $&setup_past_n4"
echo "hold_at_n1 = $&hold_at_n1"
echo "hold_at_n2 = $&hold_at_n2"
echo "hold_at_n3 = $&hold_at_n3"
echo "hold_at_n4 = $&hold_at_n4"
echo "hold_past_n1 = $&hold_past_n1"
echo "hold_past_n2 = $&hold_past_n2"
echo "hold_past_n3 = $&hold_past_n3"
echo "hold_past_n4 = $&hold_past_n4"
echo "pulse_at_n1 = $&pulse_at_n1"
echo "pulse_at_n2 = $&pulse_at_n2"
echo "pulse_at_n3 = $&pulse_at_n3"
echo "pulse_at_n4 = $&pulse_at_n4"
echo "pulse_past_n1 = $&pulse_past_n1"
echo "pulse_past_n2 = $&pulse_past_n2"
echo "pulse_past_n3 = $&pulse_past_n3"
echo "pulse_past_n4 = $&pulse_past_n4"
.endc
.end
