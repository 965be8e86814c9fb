* held input: every sensitising code held high for 100 ns
* each instance has its own VPWR source, so its held current can be read alone

.param tr=50p hold_from=5n hold_to=101n
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
vhi hi 0 pwl(0 0 1n 0 {1n+tr} {vdd})
vlo lo 0 0

vpb1 pb1 0 {vdd}
vpb0 pb0 0 {vdd}
xb1 hi lo bt1 bf1 pb1 vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xb0 lo hi bt0 bf0 pb0 vgnd vpb vnb TEMPLATE__awp_buf_dr_8

vpa11 pa11 0 {vdd}
vpa01 pa01 0 {vdd}
vpa10 pa10 0 {vdd}
vpa00 pa00 0 {vdd}
xa11 hi lo hi lo at11 af11 pa11 vgnd vpb vnb TEMPLATE__awp_and2_dr_2
xa01 lo hi hi lo at01 af01 pa01 vgnd vpb vnb TEMPLATE__awp_and2_dr_2
xa10 hi lo lo hi at10 af10 pa10 vgnd vpb vnb TEMPLATE__awp_and2_dr_2
xa00 lo hi lo hi at00 af00 pa00 vgnd vpb vnb TEMPLATE__awp_and2_dr_2

vpx11 px11 0 {vdd}
vpx01 px01 0 {vdd}
vpx10 px10 0 {vdd}
vpx00 px00 0 {vdd}
xx11 hi lo hi lo xt11 xf11 px11 vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
xx01 lo hi hi lo xt01 xf01 px01 vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
xx10 hi lo lo hi xt10 xf10 px10 vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
xx00 lo hi lo hi xt00 xf00 px00 vgnd vpb vnb TEMPLATE__awp_xor2_dr_2

* one gate input of load on every output
cbt1 bt1 0 5f
cbf1 bf1 0 5f
cbt0 bt0 0 5f
cbf0 bf0 0 5f
cat11 at11 0 5f
caf11 af11 0 5f
cat01 at01 0 5f
caf01 af01 0 5f
cat10 at10 0 5f
caf10 af10 0 5f
cat00 at00 0 5f
caf00 af00 0 5f
cxt11 xt11 0 5f
cxf11 xf11 0 5f
cxt01 xt01 0 5f
cxf01 xf01 0 5f
cxt10 xt10 0 5f
cxf10 xf10 0 5f
cxt00 xt00 0 5f
cxf00 xf00 0 5f

.tran 50p 101n

* output of that rail, lowest over the hold: a second rising edge would need a dip below VDD/2 first
.meas tran xb1 min v(bt1) from=hold_from to=hold_to
.meas tran xb0 min v(bf0) from=hold_from to=hold_to
.meas tran xa11 min v(at11) from=hold_from to=hold_to
.meas tran xa01 min v(af01) from=hold_from to=hold_to
.meas tran xa10 min v(af10) from=hold_from to=hold_to
.meas tran xa00 min v(af00) from=hold_from to=hold_to
.meas tran xx11 min v(xf11) from=hold_from to=hold_to
.meas tran xx01 min v(xt01) from=hold_from to=hold_to
.meas tran xx10 min v(xt10) from=hold_from to=hold_to
.meas tran xx00 min v(xf00) from=hold_from to=hold_to

* held current of each instance at the end of the hold
.meas tran ib1 avg i(vpb1) from=91n to=101n
.meas tran ib0 avg i(vpb0) from=91n to=101n
.meas tran ia11 avg i(vpa11) from=91n to=101n
.meas tran ia01 avg i(vpa01) from=91n to=101n
.meas tran ia10 avg i(vpa10) from=91n to=101n
.meas tran ia00 avg i(vpa00) from=91n to=101n
.meas tran ix11 avg i(vpx11) from=91n to=101n
.meas tran ix01 avg i(vpx01) from=91n to=101n
.meas tran ix10 avg i(vpx10) from=91n to=101n
.meas tran ix00 avg i(vpx00) from=91n to=101n

.meas tran buf_x_pct param='min(xb1, xb0) / vdd * 100'
.meas tran and2_x_pct param='min(min(xa11, xa01), min(xa10, xa00)) / vdd * 100'
.meas tran xor2_x_pct param='min(min(xx11, xx01), min(xx10, xx00)) / vdd * 100'
.meas tran buf_current_ua param='-min(ib1, ib0) * 1e6'
.meas tran and2_current_ua param='-min(min(ia11, ia01), min(ia10, ia00)) * 1e6'
.meas tran xor2_current_ua param='-min(min(ix11, ix01), min(ix10, ix00)) * 1e6'
.meas tran x_pct param='min(min(buf_x_pct, and2_x_pct), xor2_x_pct)'
.meas tran current_ua param='max(max(buf_current_ua, and2_current_ua), xor2_current_ua)'

* dynamic node of the rail that evaluates, highest from its first fall below 2 % of VDD to the end
* of the hold, so that charge shared with it when R falls, some 150 ps after the output rises,
* counts; the node is down to a few mV before R falls
.control
run
let low = 0.02 * v(vpb)[0]
meas tran tdb1 when v(xb1.d_t)=$&low fall=1
meas tran db1 max v(xb1.d_t) from=$&tdb1 to=101n
meas tran tdb0 when v(xb0.d_f)=$&low fall=1
meas tran db0 max v(xb0.d_f) from=$&tdb0 to=101n
meas tran tda11 when v(xa11.d_t)=$&low fall=1
meas tran da11 max v(xa11.d_t) from=$&tda11 to=101n
meas tran tda01 when v(xa01.d_f)=$&low fall=1
meas tran da01 max v(xa01.d_f) from=$&tda01 to=101n
meas tran tda10 when v(xa10.d_f)=$&low fall=1
meas tran da10 max v(xa10.d_f) from=$&tda10 to=101n
meas tran tda00 when v(xa00.d_f)=$&low fall=1
meas tran da00 max v(xa00.d_f) from=$&tda00 to=101n
meas tran tdx11 when v(xx11.d_f)=$&low fall=1
meas tran dx11 max v(xx11.d_f) from=$&tdx11 to=101n
meas tran tdx01 when v(xx01.d_t)=$&low fall=1
meas tran dx01 max v(xx01.d_t) from=$&tdx01 to=101n
meas tran tdx10 when v(xx10.d_t)=$&low fall=1
meas tran dx10 max v(xx10.d_t) from=$&tdx10 to=101n
meas tran tdx00 when v(xx00.d_f)=$&low fall=1
meas tran dx00 max v(xx00.d_f) from=$&tdx00 to=101n
let buf_d_pct = max(db1, db0) / v(vpb)[0] * 100
let and2_d_pct = max(max(da11, da01), max(da10, da00)) / v(vpb)[0] * 100
let xor2_d_pct = max(max(dx11, dx01), max(dx10, dx00)) / v(vpb)[0] * 100
let d_pct = max(max(buf_d_pct, and2_d_pct), xor2_d_pct)
echo buf_d_pct = $&buf_d_pct
echo and2_d_pct = $&and2_d_pct
echo xor2_d_pct = $&xor2_d_pct
echo d_pct = $&d_pct
* quit before batch mode evaluates the measures above a second time, on a plot they no longer fit
quit
.endc
.end
