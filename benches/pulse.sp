* pulse: six-deep chains of each cell carrying one token, a skewed chain, and single gates under short pulses

.param skew=100p width=200p edge=10p t1=0.5n short=5p

* a chain level: the cell, its own supply, a wire load, and B carrying the OR of the A rails (their
* sum, as they are never high together), so that an XOR passes A (B false) and an AND passes A
* (B true); in the skewed levels B comes late by the skew through a lossless line of 50 ohm. B is
* driven as currents into a resistor (100 ohm, about 1 ps with the gate load), with no voltage
* source on it: a voltage source's branch current into the gates stopped gear with a time step too
* small at tt in the skew bench
.subckt buflevel a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
x1 a_t a_f x_t x_f p vgnd vpb vnb TEMPLATE__awp_buf_dr_8
ct x_t 0 5f
cf x_f 0 5f
.ends
* a buffer level with no wire, loaded by the next gate alone
.subckt bufbare a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
x1 a_t a_f x_t x_f p vgnd vpb vnb TEMPLATE__awp_buf_dr_8
.ends
.subckt xorlevel a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
gbt 0 b a_t 0 10m
gbf 0 b a_f 0 10m
rb b 0 100
x1 a_t a_f 0 b x_t x_f p vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
ct x_t 0 5f
cf x_f 0 5f
.ends
.subckt andlevel a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
gbt 0 b a_t 0 10m
gbf 0 b a_f 0 10m
rb b 0 100
x1 a_t a_f b 0 x_t x_f p vgnd vpb vnb TEMPLATE__awp_and2_dr_2
ct x_t 0 5f
cf x_f 0 5f
.ends
* 40 mS into 50 ohm beside the line's own 50 ohm sets the line's input to the sum of the A rails,
* and 50 ohm at its end matches it. The ideal line runs ten times faster than a lossless LTRA
* at ff and -40 C, with the same pulses within 2 ps at fs

.subckt xorskewed a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
gort 0 or a_t 0 40m
gorf 0 or a_f 0 40m
ror or 0 50
tdl or 0 dl 0 z0=50 td={skew}
rdl dl 0 50
gb 0 b dl 0 10m
rb b 0 100
x1 a_t a_f 0 b x_t x_f p vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
ct x_t 0 5f
cf x_f 0 5f
.ends
.subckt andskewed a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
gort 0 or a_t 0 40m
gorf 0 or a_f 0 40m
ror or 0 50
tdl or 0 dl 0 z0=50 td={skew}
rdl dl 0 50
gb 0 b dl 0 10m
rb b 0 100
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
vtok tok 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0)
vnil nil 0 0

* six levels of one cell after a driving buffer: g buffers, h and u AND gates (true and false
* tokens), k and w XOR gates (true and false tokens); a seventh level loads the sixth as the others
* are loaded, and is not measured
xg0 tok nil g_t0 g_f0 vgnd vpb vnb buflevel
xg1 g_t0 g_f0 g_t1 g_f1 vgnd vpb vnb buflevel
xg2 g_t1 g_f1 g_t2 g_f2 vgnd vpb vnb buflevel
xg3 g_t2 g_f2 g_t3 g_f3 vgnd vpb vnb buflevel
xg4 g_t3 g_f3 g_t4 g_f4 vgnd vpb vnb buflevel
xg5 g_t4 g_f4 g_t5 g_f5 vgnd vpb vnb buflevel
xg6 g_t5 g_f5 g_t6 g_f6 vgnd vpb vnb buflevel
xg7 g_t6 g_f6 g_t7 g_f7 vgnd vpb vnb buflevel
xh0 tok nil h_t0 h_f0 vgnd vpb vnb buflevel
xh1 h_t0 h_f0 h_t1 h_f1 vgnd vpb vnb andlevel
xh2 h_t1 h_f1 h_t2 h_f2 vgnd vpb vnb andlevel
xh3 h_t2 h_f2 h_t3 h_f3 vgnd vpb vnb andlevel
xh4 h_t3 h_f3 h_t4 h_f4 vgnd vpb vnb andlevel
xh5 h_t4 h_f4 h_t5 h_f5 vgnd vpb vnb andlevel
xh6 h_t5 h_f5 h_t6 h_f6 vgnd vpb vnb andlevel
xh7 h_t6 h_f6 h_t7 h_f7 vgnd vpb vnb andlevel
xu0 nil tok u_t0 u_f0 vgnd vpb vnb buflevel
xu1 u_t0 u_f0 u_t1 u_f1 vgnd vpb vnb andlevel
xu2 u_t1 u_f1 u_t2 u_f2 vgnd vpb vnb andlevel
xu3 u_t2 u_f2 u_t3 u_f3 vgnd vpb vnb andlevel
xu4 u_t3 u_f3 u_t4 u_f4 vgnd vpb vnb andlevel
xu5 u_t4 u_f4 u_t5 u_f5 vgnd vpb vnb andlevel
xu6 u_t5 u_f5 u_t6 u_f6 vgnd vpb vnb andlevel
xu7 u_t6 u_f6 u_t7 u_f7 vgnd vpb vnb andlevel
xk0 tok nil k_t0 k_f0 vgnd vpb vnb buflevel
xk1 k_t0 k_f0 k_t1 k_f1 vgnd vpb vnb xorlevel
xk2 k_t1 k_f1 k_t2 k_f2 vgnd vpb vnb xorlevel
xk3 k_t2 k_f2 k_t3 k_f3 vgnd vpb vnb xorlevel
xk4 k_t3 k_f3 k_t4 k_f4 vgnd vpb vnb xorlevel
xk5 k_t4 k_f4 k_t5 k_f5 vgnd vpb vnb xorlevel
xk6 k_t5 k_f5 k_t6 k_f6 vgnd vpb vnb xorlevel
xk7 k_t6 k_f6 k_t7 k_f7 vgnd vpb vnb xorlevel
xw0 nil tok w_t0 w_f0 vgnd vpb vnb buflevel
xw1 w_t0 w_f0 w_t1 w_f1 vgnd vpb vnb xorlevel
xw2 w_t1 w_f1 w_t2 w_f2 vgnd vpb vnb xorlevel
xw3 w_t2 w_f2 w_t3 w_f3 vgnd vpb vnb xorlevel
xw4 w_t3 w_f3 w_t4 w_f4 vgnd vpb vnb xorlevel
xw5 w_t4 w_f4 w_t5 w_f5 vgnd vpb vnb xorlevel
xw6 w_t5 w_f5 w_t6 w_f6 vgnd vpb vnb xorlevel
xw7 w_t6 w_f6 w_t7 w_f7 vgnd vpb vnb xorlevel

* buffers with no wire load: restore against evaluation of a lightly loaded stage
xq0 tok nil q_t0 q_f0 vgnd vpb vnb bufbare
xq1 q_t0 q_f0 q_t1 q_f1 vgnd vpb vnb bufbare
xq2 q_t1 q_f1 q_t2 q_f2 vgnd vpb vnb bufbare
xq3 q_t2 q_f2 q_t3 q_f3 vgnd vpb vnb bufbare
xq4 q_t3 q_f3 q_t4 q_f4 vgnd vpb vnb bufbare
xq5 q_t4 q_f4 q_t5 q_f5 vgnd vpb vnb bufbare
xq6 q_t5 q_f5 q_t6 q_f6 vgnd vpb vnb bufbare
xq7 q_t6 q_f6 q_t7 q_f7 vgnd vpb vnb bufbare

* one true token with every B late by the skew, so pulses shrink
xs1 tok nil s_t1 s_f1 vgnd vpb vnb buflevel
xs2 s_t1 s_f1 s_t2 s_f2 vgnd vpb vnb xorskewed
xs3 s_t2 s_f2 s_t3 s_f3 vgnd vpb vnb xorskewed
xs4 s_t3 s_f3 s_t4 s_f4 vgnd vpb vnb xorskewed
xs5 s_t4 s_f4 s_t5 s_f5 vgnd vpb vnb xorskewed
xs6 s_t5 s_f5 s_t6 s_f6 vgnd vpb vnb andskewed
xs7 s_t6 s_f6 s_t7 s_f7 vgnd vpb vnb andlevel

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

* the operating point of the whole deck at -40 C needs more than the default 100 iterations, and
* breakpoints closer than 0.1 ps stopped the skewed chains with a time step too small
.option method=gear rshunt=1e12 itl1=1000 minbreak=1e-13
.tran 2p {t1+3.5n} 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata pulse_g.dat v(g_t0) v(g_f0) v(g_t1) v(g_f1) v(g_t2) v(g_f2) v(g_t3) v(g_f3) v(g_t4) v(g_f4) v(g_t5) v(g_f5) v(g_t6) v(g_f6)
wrdata pulse_h.dat v(h_t0) v(h_f0) v(h_t1) v(h_f1) v(h_t2) v(h_f2) v(h_t3) v(h_f3) v(h_t4) v(h_f4) v(h_t5) v(h_f5) v(h_t6) v(h_f6)
wrdata pulse_u.dat v(u_t0) v(u_f0) v(u_t1) v(u_f1) v(u_t2) v(u_f2) v(u_t3) v(u_f3) v(u_t4) v(u_f4) v(u_t5) v(u_f5) v(u_t6) v(u_f6)
wrdata pulse_k.dat v(k_t0) v(k_f0) v(k_t1) v(k_f1) v(k_t2) v(k_f2) v(k_t3) v(k_f3) v(k_t4) v(k_f4) v(k_t5) v(k_f5) v(k_t6) v(k_f6)
wrdata pulse_w.dat v(w_t0) v(w_f0) v(w_t1) v(w_f1) v(w_t2) v(w_f2) v(w_t3) v(w_f3) v(w_t4) v(w_f4) v(w_t5) v(w_f5) v(w_t6) v(w_f6)
wrdata pulse_q.dat v(q_t0) v(q_f0) v(q_t1) v(q_f1) v(q_t2) v(q_f2) v(q_t3) v(q_f3) v(q_t4) v(q_f4) v(q_t5) v(q_f5) v(q_t6) v(q_f6)
wrdata pulse_d.dat v(xg1.x1.d_t) v(xg2.x1.d_t) v(xg3.x1.d_t) v(xg4.x1.d_t) v(xg5.x1.d_t) v(xg6.x1.d_t) v(xh1.x1.d_t) v(xh2.x1.d_t) v(xh3.x1.d_t) v(xh4.x1.d_t) v(xh5.x1.d_t) v(xh6.x1.d_t) v(xu1.x1.d_f) v(xu2.x1.d_f) v(xu3.x1.d_f) v(xu4.x1.d_f) v(xu5.x1.d_f) v(xu6.x1.d_f) v(xk1.x1.d_t) v(xk2.x1.d_t) v(xk3.x1.d_t) v(xk4.x1.d_t) v(xk5.x1.d_t) v(xk6.x1.d_t) v(xw1.x1.d_f) v(xw2.x1.d_f) v(xw3.x1.d_f) v(xw4.x1.d_f) v(xw5.x1.d_f) v(xw6.x1.d_f) v(xq1.x1.d_t) v(xq2.x1.d_t) v(xq3.x1.d_t) v(xq4.x1.d_t) v(xq5.x1.d_t) v(xq6.x1.d_t)
wrdata pulse_m.dat v(ybuf10) v(ybuf20) v(ybuf30) v(ybuf40) v(ybuf60) v(ybuf90) v(ybuf130) v(yand210) v(yand220) v(yand230) v(yand240) v(yand260) v(yand290) v(yand2130) v(yxor210) v(yxor220) v(yxor230) v(yxor240) v(yxor260) v(yxor290) v(yxor2130)
wrdata pulse_s.dat v(s_t1) v(s_f1) v(s_t2) v(s_f2) v(s_t3) v(s_f3) v(s_t4) v(s_f4) v(s_t5) v(s_f5) v(s_t6) v(s_f6)
.endc
.end
