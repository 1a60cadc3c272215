mw_dicelatch_1 strikes and a write from mw_inv_1, one copy of the latch for each case, tt_025C_1v80
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $MOSAIC_ROOT/build/extracted/mw_dicelatch_1.spice
.include $MOSAIC_ROOT/build/extracted/mw_inv_1.spice
.temp 25

.param vdd = 1.8
.param ramp = {0.1n / 0.6}
.param q = 50f
.param weak = 2f
.param tau1 = 5p
.param tau2 = 100p
.param amp = {q / (tau2 - tau1)}
.param weak_amp = {weak / (tau2 - tau1)}
.param hit = 1.02n
.param stop = 6.04n

vpwr vpwr 0 {vdd}

* GATE is low throughout and each copy starts in its hold state, set by .nodeset; D goes to the
* complement at 0.02 ns; the strike comes at 1.02 ns, which is also a corner of the GATE source,
* so that ngspice breaks there. The input inverter writes !D into N2 and N4, so D = 1 stores 0.
vg g 0 pwl(0 0 {hit} 0 {stop} 0)
vd0 d0 0 pwl(0 {vdd} 0.02n {vdd} {0.02n + ramp} 0)
vd1 d1 0 pwl(0 0 0.02n 0 {0.02n + ramp} {vdd})

* stored 0: N1, N3 and Q hold 1, N2 and N4 hold 0. A positive source draws current out of its node.
xs1 d0 g q_s1 0 0 vpwr vpwr mw_dicelatch_1
is1_n1 xs1.n1 0 exp(0 {amp} {hit} {tau1} {hit} {tau2})

xs12 d0 g q_s12 0 0 vpwr vpwr mw_dicelatch_1
is12_n1 xs12.n1 0 exp(0 {amp} {hit} {tau1} {hit} {tau2})
is12_n2 xs12.n2 0 exp(0 {-amp} {hit} {tau1} {hit} {tau2})

xs13 d0 g q_s13 0 0 vpwr vpwr mw_dicelatch_1
is13_n1 xs13.n1 0 exp(0 {amp} {hit} {tau1} {hit} {tau2})
is13_n3 xs13.n3 0 exp(0 {amp} {hit} {tau1} {hit} {tau2})

xs14 d0 g q_s14 0 0 vpwr vpwr mw_dicelatch_1
is14_n1 xs14.n1 0 exp(0 {amp} {hit} {tau1} {hit} {tau2})
is14_n4 xs14.n4 0 exp(0 {-amp} {hit} {tau1} {hit} {tau2})

xweak d0 g q_weak 0 0 vpwr vpwr mw_dicelatch_1
iweak_n1 xweak.n1 0 exp(0 {weak_amp} {hit} {tau1} {hit} {tau2})
.nodeset v(xs1.n1)=1.8 v(xs1.n2)=0 v(xs1.n3)=1.8 v(xs1.n4)=0
.nodeset v(xs12.n1)=1.8 v(xs12.n2)=0 v(xs12.n3)=1.8 v(xs12.n4)=0
.nodeset v(xs13.n1)=1.8 v(xs13.n2)=0 v(xs13.n3)=1.8 v(xs13.n4)=0
.nodeset v(xs14.n1)=1.8 v(xs14.n2)=0 v(xs14.n3)=1.8 v(xs14.n4)=0
.nodeset v(xweak.n1)=1.8 v(xweak.n2)=0 v(xweak.n3)=1.8 v(xweak.n4)=0

* stored 1: GATE is low, so P2B holds 1 and is discharged
xp2b d1 g q_p2b 0 0 vpwr vpwr mw_dicelatch_1
ip2b xp2b.p2b 0 exp(0 {amp} {hit} {tau1} {hit} {tau2})
.nodeset v(xp2b.n1)=0 v(xp2b.n2)=1.8 v(xp2b.n3)=0 v(xp2b.n4)=1.8

* write 1 over 0: mw_inv_1 drives D, its input rises at 0.7 ns so that D falls, GATE is open from 1.7 ns to 2.7 ns
vwi wi 0 pwl(0 0 0.7n 0 {0.7n + ramp} {vdd})
vwg wg 0 pwl(0 {vdd} 0.02n {vdd} {0.02n + ramp} 0 1.7n 0 {1.7n + ramp} {vdd} 2.7n {vdd} {2.7n + ramp} 0 {stop} 0)
xdrv wi 0 0 vpwr vpwr wd mw_inv_1
xw wd wg q_w 0 0 vpwr vpwr mw_dicelatch_1

.tran 1p {stop} 0 10p

.control
set num_threads=1
run

* values 5 ns after the strike
meas tran s1_end_n1 find v(xs1.n1) at=6.02n
meas tran s1_end_n2 find v(xs1.n2) at=6.02n
meas tran s1_end_n3 find v(xs1.n3) at=6.02n
meas tran s1_end_n4 find v(xs1.n4) at=6.02n
meas tran s1_end_q find v(q_s1) at=6.02n
meas tran s12_end_n1 find v(xs12.n1) at=6.02n
meas tran s12_end_q find v(q_s12) at=6.02n
meas tran s13_end_n1 find v(xs13.n1) at=6.02n
meas tran s13_end_q find v(q_s13) at=6.02n
meas tran s14_end_n1 find v(xs14.n1) at=6.02n
meas tran s14_end_q find v(q_s14) at=6.02n
meas tran p2b_end_n4 find v(xp2b.n4) at=6.02n
meas tran p2b_end_q find v(q_p2b) at=6.02n
meas tran w_end_n4 find v(xw.n4) at=4.7n
meas tran w_end_q find v(q_w) at=4.7n

* how far each struck net went
meas tran s1_low_n1 min v(xs1.n1) from=1.02n to=2.02n
meas tran weak_low_n1 min v(xweak.n1) from=1.02n to=2.02n
meas tran p2b_low min v(xp2b.p2b) from=1.02n to=2.02n

* the last crossing of each node's 10% band after the strike; a node that never crossed it keeps 1.02 ns
let s1_back_n1 = 1.02n
let s1_back_n2 = 1.02n
let s1_back_n3 = 1.02n
let s1_back_n4 = 1.02n
let s1_back_q = 1.02n
meas tran s1_back_n1 when v(xs1.n1)=1.62 cross=last td=1.02n
meas tran s1_back_n2 when v(xs1.n2)=0.18 cross=last td=1.02n
meas tran s1_back_n3 when v(xs1.n3)=1.62 cross=last td=1.02n
meas tran s1_back_n4 when v(xs1.n4)=0.18 cross=last td=1.02n
meas tran s1_back_q when v(q_s1)=1.62 cross=last td=1.02n
* the same from past each rail: above 1.98 V for a net holding 1, below -0.18 V for one holding 0
let s1_away_n1 = 1.02n
let s1_away_n2 = 1.02n
let s1_away_n3 = 1.02n
let s1_away_n4 = 1.02n
let s1_away_q = 1.02n
meas tran s1_away_n1 when v(xs1.n1)=1.98 cross=last td=1.02n
meas tran s1_away_n2 when v(xs1.n2)=-0.18 cross=last td=1.02n
meas tran s1_away_n3 when v(xs1.n3)=1.98 cross=last td=1.02n
meas tran s1_away_n4 when v(xs1.n4)=-0.18 cross=last td=1.02n
meas tran s1_away_q when v(q_s1)=1.98 cross=last td=1.02n
let p2b_back_n1 = 1.02n
let p2b_back_n2 = 1.02n
let p2b_back_n3 = 1.02n
let p2b_back_n4 = 1.02n
let p2b_back_q = 1.02n
meas tran p2b_back_n1 when v(xp2b.n1)=0.18 cross=last td=1.02n
meas tran p2b_back_n2 when v(xp2b.n2)=1.62 cross=last td=1.02n
meas tran p2b_back_n3 when v(xp2b.n3)=0.18 cross=last td=1.02n
meas tran p2b_back_n4 when v(xp2b.n4)=1.62 cross=last td=1.02n
meas tran p2b_back_q when v(q_p2b)=0.18 cross=last td=1.02n
let p2b_away_n1 = 1.02n
let p2b_away_n2 = 1.02n
let p2b_away_n3 = 1.02n
let p2b_away_n4 = 1.02n
let p2b_away_q = 1.02n
meas tran p2b_away_n1 when v(xp2b.n1)=-0.18 cross=last td=1.02n
meas tran p2b_away_n2 when v(xp2b.n2)=1.98 cross=last td=1.02n
meas tran p2b_away_n3 when v(xp2b.n3)=-0.18 cross=last td=1.02n
meas tran p2b_away_n4 when v(xp2b.n4)=1.98 cross=last td=1.02n
meas tran p2b_away_q when v(q_p2b)=-0.18 cross=last td=1.02n

* the write: GATE rising to Q falling, both at half the supply
meas tran w_delay trig v(wg) val=0.9 rise=1 td=1.6n targ v(q_w) val=0.9 fall=1 td=1.6n

echo "s1_end_n1 = $&s1_end_n1"
echo "s1_end_n2 = $&s1_end_n2"
echo "s1_end_n3 = $&s1_end_n3"
echo "s1_end_n4 = $&s1_end_n4"
echo "s1_end_q = $&s1_end_q"
echo "s12_end_n1 = $&s12_end_n1"
echo "s12_end_q = $&s12_end_q"
echo "s13_end_n1 = $&s13_end_n1"
echo "s13_end_q = $&s13_end_q"
echo "s14_end_n1 = $&s14_end_n1"
echo "s14_end_q = $&s14_end_q"
echo "p2b_end_n4 = $&p2b_end_n4"
echo "p2b_end_q = $&p2b_end_q"
echo "w_end_n4 = $&w_end_n4"
echo "w_end_q = $&w_end_q"
echo "s1_low_n1 = $&s1_low_n1"
echo "weak_low_n1 = $&weak_low_n1"
echo "p2b_low = $&p2b_low"
echo "s1_back_n1 = $&s1_back_n1"
echo "s1_back_n2 = $&s1_back_n2"
echo "s1_back_n3 = $&s1_back_n3"
echo "s1_back_n4 = $&s1_back_n4"
echo "s1_back_q = $&s1_back_q"
echo "p2b_back_n1 = $&p2b_back_n1"
echo "p2b_back_n2 = $&p2b_back_n2"
echo "p2b_back_n3 = $&p2b_back_n3"
echo "p2b_back_n4 = $&p2b_back_n4"
echo "p2b_back_q = $&p2b_back_q"
echo "s1_away_n1 = $&s1_away_n1"
echo "s1_away_n2 = $&s1_away_n2"
echo "s1_away_n3 = $&s1_away_n3"
echo "s1_away_n4 = $&s1_away_n4"
echo "s1_away_q = $&s1_away_q"
echo "p2b_away_n1 = $&p2b_away_n1"
echo "p2b_away_n2 = $&p2b_away_n2"
echo "p2b_away_n3 = $&p2b_away_n3"
echo "p2b_away_n4 = $&p2b_away_n4"
echo "p2b_away_q = $&p2b_away_q"
echo "w_delay = $&w_delay"
.endc
.end
