* evaluate: delay from the later input to the output at 8 fF, every code and arrival order

.param t1=0.3n edge=20p gap=200p

vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
vvpwr vpwr 0 {vdd}
vnil nil 0 0
vearly early 0 pwl(0 0 {t1} 0 {t1+edge} {vdd})
vlate late 0 pwl(0 0 {t1+gap} 0 {t1+gap+edge} {vdd})

* instances are named by the rails that rise and, for two inputs, by the one that rises last
xbuf_at late nil buf_at_t buf_at_f vpwr vgnd vpb vnb elbow8__awp_buf_dr_8
xbuf_af nil late buf_af_t buf_af_f vpwr vgnd vpb vnb elbow8__awp_buf_dr_8
xand2_atbt_a late nil early nil and2_atbt_a_t and2_atbt_a_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xand2_atbt_b early nil late nil and2_atbt_b_t and2_atbt_b_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xand2_afbt_a nil late early nil and2_afbt_a_t and2_afbt_a_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xand2_afbt_b nil early late nil and2_afbt_b_t and2_afbt_b_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xand2_afbf_a nil late nil early and2_afbf_a_t and2_afbf_a_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xand2_afbf_b nil early nil late and2_afbf_b_t and2_afbf_b_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xand2_atbf_a late nil nil early and2_atbf_a_t and2_atbf_a_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xand2_atbf_b early nil nil late and2_atbf_b_t and2_atbf_b_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xxor2_atbf_a late nil nil early xor2_atbf_a_t xor2_atbf_a_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxor2_atbf_b early nil nil late xor2_atbf_b_t xor2_atbf_b_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxor2_afbt_a nil late early nil xor2_afbt_a_t xor2_afbt_a_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxor2_afbt_b nil early late nil xor2_afbt_b_t xor2_afbt_b_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxor2_atbt_a late nil early nil xor2_atbt_a_t xor2_atbt_a_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxor2_atbt_b early nil late nil xor2_atbt_b_t xor2_atbt_b_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxor2_afbf_a nil late nil early xor2_afbf_a_t xor2_afbf_a_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxor2_afbf_b nil early nil late xor2_afbf_b_t xor2_afbf_b_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2

* 8 fF on both outputs
cbuf_at_t buf_at_t 0 8f
cbuf_at_f buf_at_f 0 8f
cbuf_af_t buf_af_t 0 8f
cbuf_af_f buf_af_f 0 8f
cand2_atbt_a_t and2_atbt_a_t 0 8f
cand2_atbt_a_f and2_atbt_a_f 0 8f
cand2_atbt_b_t and2_atbt_b_t 0 8f
cand2_atbt_b_f and2_atbt_b_f 0 8f
cand2_afbt_a_t and2_afbt_a_t 0 8f
cand2_afbt_a_f and2_afbt_a_f 0 8f
cand2_afbt_b_t and2_afbt_b_t 0 8f
cand2_afbt_b_f and2_afbt_b_f 0 8f
cand2_afbf_a_t and2_afbf_a_t 0 8f
cand2_afbf_a_f and2_afbf_a_f 0 8f
cand2_afbf_b_t and2_afbf_b_t 0 8f
cand2_afbf_b_f and2_afbf_b_f 0 8f
cand2_atbf_a_t and2_atbf_a_t 0 8f
cand2_atbf_a_f and2_atbf_a_f 0 8f
cand2_atbf_b_t and2_atbf_b_t 0 8f
cand2_atbf_b_f and2_atbf_b_f 0 8f
cxor2_atbf_a_t xor2_atbf_a_t 0 8f
cxor2_atbf_a_f xor2_atbf_a_f 0 8f
cxor2_atbf_b_t xor2_atbf_b_t 0 8f
cxor2_atbf_b_f xor2_atbf_b_f 0 8f
cxor2_afbt_a_t xor2_afbt_a_t 0 8f
cxor2_afbt_a_f xor2_afbt_a_f 0 8f
cxor2_afbt_b_t xor2_afbt_b_t 0 8f
cxor2_afbt_b_f xor2_afbt_b_f 0 8f
cxor2_atbt_a_t xor2_atbt_a_t 0 8f
cxor2_atbt_a_f xor2_atbt_a_f 0 8f
cxor2_atbt_b_t xor2_atbt_b_t 0 8f
cxor2_atbt_b_f xor2_atbt_b_f 0 8f
cxor2_afbf_a_t xor2_afbf_a_t 0 8f
cxor2_afbf_a_f xor2_afbf_a_f 0 8f
cxor2_afbf_b_t xor2_afbf_b_t 0 8f
cxor2_afbf_b_f xor2_afbf_b_f 0 8f

.option method=gear
.tran 1p 1n 0 2p

.meas tran t_buf_at trig v(late) val='vdd/2' rise=1 targ v(buf_at_t) val='vdd/2' rise=1
.meas tran t_buf_af trig v(late) val='vdd/2' rise=1 targ v(buf_af_f) val='vdd/2' rise=1
.meas tran t_and2_atbt_a trig v(late) val='vdd/2' rise=1 targ v(and2_atbt_a_t) val='vdd/2' rise=1
.meas tran t_and2_atbt_b trig v(late) val='vdd/2' rise=1 targ v(and2_atbt_b_t) val='vdd/2' rise=1
.meas tran t_and2_afbt_a trig v(late) val='vdd/2' rise=1 targ v(and2_afbt_a_f) val='vdd/2' rise=1
.meas tran t_and2_afbt_b trig v(late) val='vdd/2' rise=1 targ v(and2_afbt_b_f) val='vdd/2' rise=1
.meas tran t_and2_afbf_a trig v(late) val='vdd/2' rise=1 targ v(and2_afbf_a_f) val='vdd/2' rise=1
.meas tran t_and2_afbf_b trig v(late) val='vdd/2' rise=1 targ v(and2_afbf_b_f) val='vdd/2' rise=1
.meas tran t_and2_atbf_a trig v(late) val='vdd/2' rise=1 targ v(and2_atbf_a_f) val='vdd/2' rise=1
.meas tran t_and2_atbf_b trig v(late) val='vdd/2' rise=1 targ v(and2_atbf_b_f) val='vdd/2' rise=1
.meas tran t_xor2_atbf_a trig v(late) val='vdd/2' rise=1 targ v(xor2_atbf_a_t) val='vdd/2' rise=1
.meas tran t_xor2_atbf_b trig v(late) val='vdd/2' rise=1 targ v(xor2_atbf_b_t) val='vdd/2' rise=1
.meas tran t_xor2_afbt_a trig v(late) val='vdd/2' rise=1 targ v(xor2_afbt_a_t) val='vdd/2' rise=1
.meas tran t_xor2_afbt_b trig v(late) val='vdd/2' rise=1 targ v(xor2_afbt_b_t) val='vdd/2' rise=1
.meas tran t_xor2_atbt_a trig v(late) val='vdd/2' rise=1 targ v(xor2_atbt_a_f) val='vdd/2' rise=1
.meas tran t_xor2_atbt_b trig v(late) val='vdd/2' rise=1 targ v(xor2_atbt_b_f) val='vdd/2' rise=1
.meas tran t_xor2_afbf_a trig v(late) val='vdd/2' rise=1 targ v(xor2_afbf_a_f) val='vdd/2' rise=1
.meas tran t_xor2_afbf_b trig v(late) val='vdd/2' rise=1 targ v(xor2_afbf_b_f) val='vdd/2' rise=1

.meas tran buf_evaluate_ps param='max(t_buf_at, t_buf_af) * 1e12'
.meas tran and2_evaluate_ps param='max(max(max(max(max(max(max(t_and2_atbt_a, t_and2_atbt_b), t_and2_afbt_a), t_and2_afbt_b), t_and2_afbf_a), t_and2_afbf_b), t_and2_atbf_a), t_and2_atbf_b) * 1e12'
.meas tran xor2_evaluate_ps param='max(max(max(max(max(max(max(t_xor2_atbf_a, t_xor2_atbf_b), t_xor2_afbt_a), t_xor2_afbt_b), t_xor2_atbt_a), t_xor2_atbt_b), t_xor2_afbf_a), t_xor2_afbf_b) * 1e12'
.end
