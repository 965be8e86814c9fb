* spacing: two tokens along six-deep chains, at each spacing of a grid

.param spacing_ps=1000 width=200p edge=10p t1=0.5n
.param spacing={spacing_ps*1e-12}

* a chain level: the cell, its own supply, a wire load, and B carrying the OR of the A rails (their
* sum, as they are never high together), so that an XOR passes A (B false) and an AND passes A
* (B true). B is driven as currents into a resistor (100 ohm, about 1 ps with the gate load), with
* no voltage source on it: a voltage source's branch current into the gates stopped gear with a time
* step too small at tt in the skew bench
.subckt buflevel a_t a_f x_t x_f vgnd vpb vnb
vp p 0 {vdd}
x1 a_t a_f x_t x_f p vgnd vpb vnb TEMPLATE__awp_buf_dr_8
ct x_t 0 5f
cf x_f 0 5f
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
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

* chain e carries two true tokens, chain o a true then a false token; both are a buffer, four XOR
* gates and an AND; a seventh level loads the sixth, and is not measured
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
xe7 e_t6 e_f6 e_t7 e_f7 vgnd vpb vnb andlevel
xo1 o_t0 o_f0 o_t1 o_f1 vgnd vpb vnb buflevel
xo2 o_t1 o_f1 o_t2 o_f2 vgnd vpb vnb xorlevel
xo3 o_t2 o_f2 o_t3 o_f3 vgnd vpb vnb xorlevel
xo4 o_t3 o_f3 o_t4 o_f4 vgnd vpb vnb xorlevel
xo5 o_t4 o_f4 o_t5 o_f5 vgnd vpb vnb xorlevel
xo6 o_t5 o_f5 o_t6 o_f6 vgnd vpb vnb andlevel
xo7 o_t6 o_f6 o_t7 o_f7 vgnd vpb vnb andlevel

* the operating point of the whole deck at -40 C needs more than the default 100 iterations
.option method=gear rshunt=1e12 itl1=1000
.tran 2p 4n 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach s 250 275 300 325 350 375 400 425 450 475 500 525 550 575 600 625 650 700 800 900 1000
  alterparam spacing_ps = $s
  reset
  run
  wrdata spacing_e_{$s}.dat v(e_t0) v(e_f0) v(e_t1) v(e_f1) v(e_t2) v(e_f2) v(e_t3) v(e_f3) v(e_t4) v(e_f4) v(e_t5) v(e_f5) v(e_t6) v(e_f6)
  wrdata spacing_o_{$s}.dat v(o_t0) v(o_f0) v(o_t1) v(o_f1) v(o_t2) v(o_f2) v(o_t3) v(o_f3) v(o_t4) v(o_f4) v(o_t5) v(o_f5) v(o_t6) v(o_f6)
  wrdata spacing_d_{$s}.dat v(xe1.x1.d_t) v(xe2.x1.d_t) v(xe3.x1.d_t) v(xe4.x1.d_t) v(xe5.x1.d_t) v(xe6.x1.d_t) v(xo1.x1.d_t) v(xo1.x1.d_f) v(xo2.x1.d_t) v(xo2.x1.d_f) v(xo3.x1.d_t) v(xo3.x1.d_f) v(xo4.x1.d_t) v(xo4.x1.d_f) v(xo5.x1.d_t) v(xo5.x1.d_f) v(xo6.x1.d_t) v(xo6.x1.d_f)
  wrdata spacing_r_{$s}.dat v(xe1.x1.r_t) v(xe2.x1.r_t) v(xe3.x1.r_t) v(xe4.x1.r_t) v(xe5.x1.r_t) v(xe6.x1.r_t) i(v.xe1.vp) i(v.xe2.vp) i(v.xe3.vp) i(v.xe4.vp) i(v.xe5.vp) i(v.xe6.vp) v(xo1.x1.r_t) v(xo1.x1.r_f) v(xo2.x1.r_t) v(xo2.x1.r_f) v(xo3.x1.r_t) v(xo3.x1.r_f) v(xo4.x1.r_t) v(xo4.x1.r_f) v(xo5.x1.r_t) v(xo5.x1.r_f) v(xo6.x1.r_t) v(xo6.x1.r_f) i(v.xo1.vp) i(v.xo2.vp) i(v.xo3.vp) i(v.xo4.vp) i(v.xo5.vp) i(v.xo6.vp)
  destroy all
end
.endc
.end
