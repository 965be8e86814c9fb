* keeper: noise margin, droop over a held spacer, keeper against stack, evaluate delay

vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
vhi hi 0 {vdd}
vlo lo 0 0
* the noisy input ramps from 0 to 2 V over 2 us once the droop is read, and the step comes after it;
* a ramp of 100 ns read the margin 0.08 % of VDD higher in the fast n, slow p section at 100 C and
* 1.95 V, where it binds
vn n 0 pwl(0 0 60n 0 2060n 2)
vstep step 0 pwl(0 0 2070n 0 {2070n+20p} {vdd})

* noise on one input, the other input of the stack high; the reset node is driven low for 2 ns to
* precharge the dynamic node and then held high, so that the precharge stays off and only the keeper
* holds the node
xnb1 n lo bt1 bf1 vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
vrnb1 xnb1.r_t 0 pwl(0 0 2n 0 2.1n {vdd})
xnb2 lo n bt2 bf2 vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
vrnb2 xnb2.r_f 0 pwl(0 0 2n 0 2.1n {vdd})

xna1 n lo hi lo at1 af1 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna1 xna1.r_t 0 pwl(0 0 2n 0 2.1n {vdd})
xna2 hi lo n lo at2 af2 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna2 xna2.r_t 0 pwl(0 0 2n 0 2.1n {vdd})
xna3 lo n hi lo at3 af3 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna3 xna3.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xna4 lo n lo hi at4 af4 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna4 xna4.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xna5 lo hi n lo at5 af5 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna5 xna5.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xna6 lo hi lo n at6 af6 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna6 xna6.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xna7 n lo lo hi at7 af7 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna7 xna7.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xna8 hi lo lo n at8 af8 vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vrna8 xna8.r_f 0 pwl(0 0 2n 0 2.1n {vdd})

xnx1 n lo lo hi xt1 xf1 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx1 xnx1.r_t 0 pwl(0 0 2n 0 2.1n {vdd})
xnx2 hi lo lo n xt2 xf2 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx2 xnx2.r_t 0 pwl(0 0 2n 0 2.1n {vdd})
xnx3 lo n hi lo xt3 xf3 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx3 xnx3.r_t 0 pwl(0 0 2n 0 2.1n {vdd})
xnx4 lo hi n lo xt4 xf4 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx4 xnx4.r_t 0 pwl(0 0 2n 0 2.1n {vdd})
xnx5 n lo hi lo xt5 xf5 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx5 xnx5.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xnx6 hi lo n lo xt6 xf6 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx6 xnx6.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xnx7 lo n lo hi xt7 xf7 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx7 xnx7.r_f 0 pwl(0 0 2n 0 2.1n {vdd})
xnx8 lo hi lo n xt8 xf8 vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vrnx8 xnx8.r_f 0 pwl(0 0 2n 0 2.1n {vdd})

* keeper against stack: the dynamic node held at VDD/2 and the precharge off; with the inputs low and
* the output held low the source carries the keeper's current, with the inputs high and the output
* held high it carries the stack's
xkb lo lo okb ofkb vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
vdkb xkb.d_t 0 {vdd/2}
vokb okb 0 0
vrkb xkb.r_t 0 {vdd}
xsb hi lo osb ofsb vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
vdsb xsb.d_t 0 {vdd/2}
vosb osb 0 {vdd}
vrsb xsb.r_t 0 {vdd}
xka lo lo lo lo oka ofka vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vdka xka.d_t 0 {vdd/2}
voka oka 0 0
vrka xka.r_t 0 {vdd}
xsa hi lo hi lo osa ofsa vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
vdsa xsa.d_t 0 {vdd/2}
vosa osa 0 {vdd}
vrsa xsa.r_t 0 {vdd}
xkx lo lo lo lo okx ofkx vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vdkx xkx.d_t 0 {vdd/2}
vokx okx 0 0
vrkx xkx.r_t 0 {vdd}
xsx hi lo lo hi osx ofsx vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
vdsx xsx.d_t 0 {vdd/2}
vosx osx 0 {vdd}
vrsx xsx.r_t 0 {vdd}

* evaluate delay from a fast step with the keeper on at the start
xeb step lo ebt ebf vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xea step lo hi lo eat eaf vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
xex step lo lo hi ext exf vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
ceb ebt 0 5f
cea eat 0 5f
cex ext 0 5f

.tran 1n 2080n

* noise margin: the input level at which the output leaves its valid low (10 % of VDD); the ramp
* is slow against every node of the cell, so the figure is that of a DC sweep
.meas tran mb1 find v(n) when v(bt1)='0.1*vdd' rise=1
.meas tran mb2 find v(n) when v(bf2)='0.1*vdd' rise=1
.meas tran ma1 find v(n) when v(at1)='0.1*vdd' rise=1
.meas tran ma2 find v(n) when v(at2)='0.1*vdd' rise=1
.meas tran ma3 find v(n) when v(af3)='0.1*vdd' rise=1
.meas tran ma4 find v(n) when v(af4)='0.1*vdd' rise=1
.meas tran ma5 find v(n) when v(af5)='0.1*vdd' rise=1
.meas tran ma6 find v(n) when v(af6)='0.1*vdd' rise=1
.meas tran ma7 find v(n) when v(af7)='0.1*vdd' rise=1
.meas tran ma8 find v(n) when v(af8)='0.1*vdd' rise=1
.meas tran mx1 find v(n) when v(xt1)='0.1*vdd' rise=1
.meas tran mx2 find v(n) when v(xt2)='0.1*vdd' rise=1
.meas tran mx3 find v(n) when v(xt3)='0.1*vdd' rise=1
.meas tran mx4 find v(n) when v(xt4)='0.1*vdd' rise=1
.meas tran mx5 find v(n) when v(xf5)='0.1*vdd' rise=1
.meas tran mx6 find v(n) when v(xf6)='0.1*vdd' rise=1
.meas tran mx7 find v(n) when v(xf7)='0.1*vdd' rise=1
.meas tran mx8 find v(n) when v(xf8)='0.1*vdd' rise=1
.meas tran buf_margin_pct param='min(mb1, mb2) / vdd * 100'
.meas tran and2_margin_pct param='min(min(min(ma1, ma2), min(ma3, ma4)), min(min(ma5, ma6), min(ma7, ma8))) / vdd * 100'
.meas tran xor2_margin_pct param='min(min(min(mx1, mx2), min(mx3, mx4)), min(min(mx5, mx6), min(mx7, mx8))) / vdd * 100'
.meas tran margin_pct param='min(min(buf_margin_pct, and2_margin_pct), xor2_margin_pct)'

* keeper current over stack current at VDD/2
.meas tran ikb find i(vdkb) at=1n
.meas tran isb find i(vdsb) at=1n
.meas tran ika find i(vdka) at=1n
.meas tran isa find i(vdsa) at=1n
.meas tran ikx find i(vdkx) at=1n
.meas tran isx find i(vdsx) at=1n
.meas tran buf_contention_pct param='-ikb / isb * 100'
.meas tran and2_contention_pct param='-ika / isa * 100'
.meas tran xor2_contention_pct param='-ikx / isx * 100'
.meas tran contention_pct param='max(max(buf_contention_pct, and2_contention_pct), xor2_contention_pct)'

* droop of the dynamic nodes in a spacer: the keeper alone has held them since 2 ns. Read at 55 ns,
* before the noise ramp starts, because the reset edge couples them above VDD at 100 C for some
* 10 ns, and they settle below VDD by 50 ns
.meas tran db1 find v(xnb1.d_t) at=55n
.meas tran db2 find v(xnb2.d_f) at=55n
.meas tran da1 find v(xna1.d_t) at=55n
.meas tran da2 find v(xna2.d_t) at=55n
.meas tran da3 find v(xna3.d_f) at=55n
.meas tran da4 find v(xna4.d_f) at=55n
.meas tran da5 find v(xna5.d_f) at=55n
.meas tran da6 find v(xna6.d_f) at=55n
.meas tran da7 find v(xna7.d_f) at=55n
.meas tran da8 find v(xna8.d_f) at=55n
.meas tran dx1 find v(xnx1.d_t) at=55n
.meas tran dx2 find v(xnx2.d_t) at=55n
.meas tran dx3 find v(xnx3.d_t) at=55n
.meas tran dx4 find v(xnx4.d_t) at=55n
.meas tran dx5 find v(xnx5.d_f) at=55n
.meas tran dx6 find v(xnx6.d_f) at=55n
.meas tran dx7 find v(xnx7.d_f) at=55n
.meas tran dx8 find v(xnx8.d_f) at=55n
.meas tran droop_pct param='(vdd - min(min(min(min(db1, db2), min(da1, da2)), min(min(da3, da4), min(da5, da6))), min(min(min(da7, da8), min(dx1, dx2)), min(min(min(dx3, dx4), min(dx5, dx6)), min(dx7, dx8))))) / vdd * 100'

* evaluate delay, input at VDD/2 to output at VDD/2
.meas tran teb trig v(step) val='vdd/2' rise=1 targ v(ebt) val='vdd/2' rise=1
.meas tran tea trig v(step) val='vdd/2' rise=1 targ v(eat) val='vdd/2' rise=1
.meas tran tex trig v(step) val='vdd/2' rise=1 targ v(ext) val='vdd/2' rise=1
.meas tran buf_evaluate_ps param='teb * 1e12'
.meas tran and2_evaluate_ps param='tea * 1e12'
.meas tran xor2_evaluate_ps param='tex * 1e12'
.meas tran evaluate_ps param='max(max(buf_evaluate_ps, and2_evaluate_ps), xor2_evaluate_ps)'
.end
