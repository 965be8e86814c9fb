* pulse: six-deep chains carrying equal and opposite tokens, and single gates under short pulses

.param skew=100p spacing=2n width=200p edge=10p t1=0.5n short=5p

* a chain level: the cell, its own supply, a wire load, and B carrying the OR of the A rails (their sum, as they are never high together), so that
* an XOR passes A (B false) and an AND passes A (B true); in the skewed levels B comes late by the
* skew through an ideal line
.subckt buflevel a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
x1 a_t a_f x_t x_f p vgnd vpb vnb TEMPLATE__awp_buf_dr_8
ct x_t 0 5f
cf x_f 0 5f
.ends
.subckt xorlevel a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
bb b 0 v=v(a_t)+v(a_f)
x1 a_t a_f 0 b x_t x_f p vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
ct x_t 0 5f
cf x_f 0 5f
.ends
.subckt andlevel a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
bb b 0 v=v(a_t)+v(a_f)
x1 a_t a_f b 0 x_t x_f p vgnd vpb vnb TEMPLATE__awp_and2_dr_2
ct x_t 0 5f
cf x_f 0 5f
.ends
.subckt xorskewed a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
bor or 0 v=v(a_t)+v(a_f)
tdl or 0 dl 0 z0=50 td={skew}
rdl dl 0 50
eb b 0 dl 0 1
x1 a_t a_f 0 b x_t x_f p vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
ct x_t 0 5f
cf x_f 0 5f
.ends
.subckt andskewed a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
bor or 0 v=v(a_t)+v(a_f)
tdl or 0 dl 0 z0=50 td={skew}
rdl dl 0 50
eb b 0 dl 0 1
x1 a_t a_f b 0 x_t x_f p vgnd vpb vnb TEMPLATE__awp_and2_dr_2
ct x_t 0 5f
cf x_f 0 5f
.ends

* a single gate under one input pulse of width w at half swing, with 5 ps edges, the other input of
* its stack high
.subckt bufpulse y vgnd vpb vnb params: w=100p
vm m 0 pwl(0 0 {t1-short/2} 0 {t1+short/2} {vdd} {t1+w-short/2} {vdd} {t1+w+short/2} 0)
vh h 0 {vdd}
x1 m 0 y z h vgnd vpb vnb TEMPLATE__awp_buf_dr_8
cy y 0 5f
.ends
.subckt and2pulse y vgnd vpb vnb params: w=100p
vm m 0 pwl(0 0 {t1-short/2} 0 {t1+short/2} {vdd} {t1+w-short/2} {vdd} {t1+w+short/2} 0)
vh h 0 {vdd}
x1 m 0 h 0 y z h vgnd vpb vnb TEMPLATE__awp_and2_dr_2
cy y 0 5f
.ends
.subckt xor2pulse y vgnd vpb vnb params: w=100p
vm m 0 pwl(0 0 {t1-short/2} 0 {t1+short/2} {vdd} {t1+w-short/2} {vdd} {t1+w+short/2} 0)
vh h 0 {vdd}
x1 m 0 0 h y z h vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
cy y 0 5f
.ends

vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* chains e (true then true) and o (true then false) have no skew, so pulses grow at every level;
* chain s carries one true token with B late by the skew, so pulses shrink
ve_t0 e_t0 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0
+ {t1+spacing} 0 {t1+spacing+edge} {vdd} {t1+spacing+width} {vdd} {t1+spacing+width+edge} 0)
ve_f0 e_f0 0 0
vo_t0 o_t0 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0)
vo_f0 o_f0 0 pwl(0 0 {t1+spacing} 0 {t1+spacing+edge} {vdd} {t1+spacing+width} {vdd} {t1+spacing+width+edge} 0)

xe1 e_t0 e_f0 e_t1 e_f1 vgnd vpb vnb buflevel
xe2 e_t1 e_f1 e_t2 e_f2 vgnd vpb vnb xorlevel
xe3 e_t2 e_f2 e_t3 e_f3 vgnd vpb vnb xorlevel
xe4 e_t3 e_f3 e_t4 e_f4 vgnd vpb vnb xorlevel
xe5 e_t4 e_f4 e_t5 e_f5 vgnd vpb vnb xorlevel
xe6 e_t5 e_f5 e_t6 e_f6 vgnd vpb vnb andlevel
xo1 o_t0 o_f0 o_t1 o_f1 vgnd vpb vnb buflevel
xo2 o_t1 o_f1 o_t2 o_f2 vgnd vpb vnb xorlevel
xo3 o_t2 o_f2 o_t3 o_f3 vgnd vpb vnb xorlevel
xo4 o_t3 o_f3 o_t4 o_f4 vgnd vpb vnb xorlevel
xo5 o_t4 o_f4 o_t5 o_f5 vgnd vpb vnb xorlevel
xo6 o_t5 o_f5 o_t6 o_f6 vgnd vpb vnb andlevel
vs_t0 s_t0 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0)
vs_f0 s_f0 0 0
xs1 s_t0 s_f0 s_t1 s_f1 vgnd vpb vnb buflevel
xs2 s_t1 s_f1 s_t2 s_f2 vgnd vpb vnb xorskewed
xs3 s_t2 s_f2 s_t3 s_f3 vgnd vpb vnb xorskewed
xs4 s_t3 s_f3 s_t4 s_f4 vgnd vpb vnb xorskewed
xs5 s_t4 s_f4 s_t5 s_f5 vgnd vpb vnb xorskewed
xs6 s_t5 s_f5 s_t6 s_f6 vgnd vpb vnb andskewed

xbuf10 ybuf10 vgnd vpb vnb bufpulse w=10p
xbuf20 ybuf20 vgnd vpb vnb bufpulse w=20p
xbuf30 ybuf30 vgnd vpb vnb bufpulse w=30p
xbuf40 ybuf40 vgnd vpb vnb bufpulse w=40p
xbuf60 ybuf60 vgnd vpb vnb bufpulse w=60p
xbuf90 ybuf90 vgnd vpb vnb bufpulse w=90p
xbuf130 ybuf130 vgnd vpb vnb bufpulse w=130p
xand210 yand210 vgnd vpb vnb and2pulse w=10p
xand220 yand220 vgnd vpb vnb and2pulse w=20p
xand230 yand230 vgnd vpb vnb and2pulse w=30p
xand240 yand240 vgnd vpb vnb and2pulse w=40p
xand260 yand260 vgnd vpb vnb and2pulse w=60p
xand290 yand290 vgnd vpb vnb and2pulse w=90p
xand2130 yand2130 vgnd vpb vnb and2pulse w=130p
xxor210 yxor210 vgnd vpb vnb xor2pulse w=10p
xxor220 yxor220 vgnd vpb vnb xor2pulse w=20p
xxor230 yxor230 vgnd vpb vnb xor2pulse w=30p
xxor240 yxor240 vgnd vpb vnb xor2pulse w=40p
xxor260 yxor260 vgnd vpb vnb xor2pulse w=60p
xxor290 yxor290 vgnd vpb vnb xor2pulse w=90p
xxor2130 yxor2130 vgnd vpb vnb xor2pulse w=130p

.tran 5p {t1+spacing+4n} 0 20p

.control
set wr_singlescale
set wr_vecnames
run
wrdata pulse_e.dat v(e_t0) v(e_f0) v(e_t1) v(e_f1) v(e_t2) v(e_f2) v(e_t3) v(e_f3) v(e_t4) v(e_f4) v(e_t5) v(e_f5) v(e_t6) v(e_f6)
wrdata pulse_o.dat v(o_t0) v(o_f0) v(o_t1) v(o_f1) v(o_t2) v(o_f2) v(o_t3) v(o_f3) v(o_t4) v(o_f4) v(o_t5) v(o_f5) v(o_t6) v(o_f6)
wrdata pulse_ed.dat v(xe1.x1.d_t) v(xe2.x1.d_t) v(xe3.x1.d_t) v(xe4.x1.d_t) v(xe5.x1.d_t) v(xe6.x1.d_t)
wrdata pulse_od.dat v(xo1.x1.d_t) v(xo1.x1.d_f) v(xo2.x1.d_t) v(xo2.x1.d_f) v(xo3.x1.d_t) v(xo3.x1.d_f) v(xo4.x1.d_t) v(xo4.x1.d_f) v(xo5.x1.d_t) v(xo5.x1.d_f) v(xo6.x1.d_t) v(xo6.x1.d_f)
wrdata pulse_er.dat v(xe1.x1.r_t) v(xe2.x1.r_t) v(xe3.x1.r_t) v(xe4.x1.r_t) v(xe5.x1.r_t) v(xe6.x1.r_t) i(v.xe1.vp) i(v.xe2.vp) i(v.xe3.vp) i(v.xe4.vp) i(v.xe5.vp) i(v.xe6.vp)
wrdata pulse_or.dat v(xo1.x1.r_t) v(xo1.x1.r_f) v(xo2.x1.r_t) v(xo2.x1.r_f) v(xo3.x1.r_t) v(xo3.x1.r_f) v(xo4.x1.r_t) v(xo4.x1.r_f) v(xo5.x1.r_t) v(xo5.x1.r_f) v(xo6.x1.r_t) v(xo6.x1.r_f) i(v.xo1.vp) i(v.xo2.vp) i(v.xo3.vp) i(v.xo4.vp) i(v.xo5.vp) i(v.xo6.vp)
wrdata pulse_m.dat v(ybuf10) v(ybuf20) v(ybuf30) v(ybuf40) v(ybuf60) v(ybuf90) v(ybuf130) v(yand210) v(yand220) v(yand230) v(yand240) v(yand260) v(yand290) v(yand2130) v(yxor210) v(yxor220) v(yxor230) v(yxor240) v(yxor260) v(yxor290) v(yxor2130)
wrdata pulse_s.dat v(s_t1) v(s_t2) v(s_t3) v(s_t4) v(s_t5) v(s_t6) v(s_f6)
.endc
.end
