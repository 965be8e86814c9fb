* capacitance: charge into each input rail over a ramp from 0 to VDD, the other inputs at their spacer

.param t1=0.2n ramp=100p qend=1.3n

vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
vvpwr vpwr 0 {vdd}
vnil nil 0 0

* one source a rail, so that its current is that rail's alone
vbat bat 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vbaf baf 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vaat aat 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vaaf aaf 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vabt abt 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vabf abf 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vxat xat 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vxaf xaf 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vxbt xbt 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})
vxbf xbf 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd})

xbat bat nil obat_t obat_f vpwr vgnd vpb vnb elbow8__awp_buf_dr_8
xbaf nil baf obaf_t obaf_f vpwr vgnd vpb vnb elbow8__awp_buf_dr_8
xaat aat nil nil nil oaat_t oaat_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xaaf nil aaf nil nil oaaf_t oaaf_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xabt nil nil abt nil oabt_t oabt_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xabf nil nil nil abf oabf_t oabf_f vpwr vgnd vpb vnb elbow8__awp_and2_dr_2
xxat xat nil nil nil oxat_t oxat_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxaf nil xaf nil nil oxaf_t oxaf_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxbt nil nil xbt nil oxbt_t oxbt_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2
xxbf nil nil nil xbf oxbf_t oxbf_f vpwr vgnd vpb vnb elbow8__awp_xor2_dr_2

* one gate input of load on every output
cbat_t obat_t 0 5f
cbat_f obat_f 0 5f
cbaf_t obaf_t 0 5f
cbaf_f obaf_f 0 5f
caat_t oaat_t 0 5f
caat_f oaat_f 0 5f
caaf_t oaaf_t 0 5f
caaf_f oaaf_f 0 5f
cabt_t oabt_t 0 5f
cabt_f oabt_f 0 5f
cabf_t oabf_t 0 5f
cabf_f oabf_f 0 5f
cxat_t oxat_t 0 5f
cxat_f oxat_f 0 5f
cxaf_t oxaf_t 0 5f
cxaf_f oxaf_f 0 5f
cxbt_t oxbt_t 0 5f
cxbt_f oxbt_f 0 5f
cxbf_t oxbf_t 0 5f
cxbf_f oxbf_f 0 5f

.option method=gear
.tran 1p 1.3n 0 2p

* the buffer evaluates on its ramp, and the charge that its falling dynamic node couples back into
* the rail is counted, as a driver would see it; the window ends 1 ns after the ramp, where every
* node has settled
.meas tran qbat integ i(vbat) from=0 to=qend
.meas tran qbaf integ i(vbaf) from=0 to=qend
.meas tran qaat integ i(vaat) from=0 to=qend
.meas tran qaaf integ i(vaaf) from=0 to=qend
.meas tran qabt integ i(vabt) from=0 to=qend
.meas tran qabf integ i(vabf) from=0 to=qend
.meas tran qxat integ i(vxat) from=0 to=qend
.meas tran qxaf integ i(vxaf) from=0 to=qend
.meas tran qxbt integ i(vxbt) from=0 to=qend
.meas tran qxbf integ i(vxbf) from=0 to=qend
.meas tran buf_a_t_ff param='-qbat / vdd * 1e15'
.meas tran buf_a_f_ff param='-qbaf / vdd * 1e15'
.meas tran and2_a_t_ff param='-qaat / vdd * 1e15'
.meas tran and2_a_f_ff param='-qaaf / vdd * 1e15'
.meas tran and2_b_t_ff param='-qabt / vdd * 1e15'
.meas tran and2_b_f_ff param='-qabf / vdd * 1e15'
.meas tran xor2_a_t_ff param='-qxat / vdd * 1e15'
.meas tran xor2_a_f_ff param='-qxaf / vdd * 1e15'
.meas tran xor2_b_t_ff param='-qxbt / vdd * 1e15'
.meas tran xor2_b_f_ff param='-qxbf / vdd * 1e15'
.end
