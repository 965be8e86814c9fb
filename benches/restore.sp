* restore: from the first input fall to the output fall, against evaluation from the later input
* rise, for each order of the falls

.param t1=0.5n edge=10p early=1000p late=1050p

vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
vvpwr vpwr 0 {vdd}
vnil nil 0 0
vearly early 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+early} {vdd} {t1+early+edge} 0)
vlate late 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+late} {vdd} {t1+late+edge} 0)

* each gate's inputs come from buffers, so the edges are a gate's; the input named in the gate's
* name falls first, and the rail named in it carries the token
xandtaa early nil andta_at andta_af vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandtab late nil andta_bt andta_bf vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandta andta_at andta_af andta_bt andta_bf andta_t andta_f vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
candtat andta_t 0 5f
candtaf andta_f 0 5f
xandtba late nil andtb_at andtb_af vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandtbb early nil andtb_bt andtb_bf vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandtb andtb_at andtb_af andtb_bt andtb_bf andtb_t andtb_f vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
candtbt andtb_t 0 5f
candtbf andtb_f 0 5f
xandfaa nil early andfa_at andfa_af vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandfab late nil andfa_bt andfa_bf vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandfa andfa_at andfa_af andfa_bt andfa_bf andfa_t andfa_f vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
candfat andfa_t 0 5f
candfaf andfa_f 0 5f
xandfba nil late andfb_at andfb_af vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandfbb early nil andfb_bt andfb_bf vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xandfb andfb_at andfb_af andfb_bt andfb_bf andfb_t andfb_f vpwr vgnd vpb vnb TEMPLATE__awp_and2_dr_2
candfbt andfb_t 0 5f
candfbf andfb_f 0 5f
xxortaa early nil xorta_at xorta_af vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xxortab nil late xorta_bt xorta_bf vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xxorta xorta_at xorta_af xorta_bt xorta_bf xorta_t xorta_f vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
cxortat xorta_t 0 5f
cxortaf xorta_f 0 5f
xxortba late nil xortb_at xortb_af vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xxortbb nil early xortb_bt xortb_bf vpwr vgnd vpb vnb TEMPLATE__awp_buf_dr_8
xxortb xortb_at xortb_af xortb_bt xortb_bf xortb_t xortb_f vpwr vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
cxortbt xortb_t 0 5f
cxortbf xortb_f 0 5f

.option method=gear itl1=1000
.tran 2p {t1+2.5n} 0 10p

.meas tran andta_ar when v(andta_at)='vdd/2' rise=1
.meas tran andta_br when v(andta_bt)='vdd/2' rise=1
.meas tran andta_af when v(andta_at)='vdd/2' fall=1
.meas tran andta_bf when v(andta_bt)='vdd/2' fall=1
.meas tran andta_xr when v(andta_t)='vdd/2' rise=1
.meas tran andta_xf when v(andta_t)='vdd/2' fall=1
.meas tran andta_evaluate_ps param='(andta_xr - max(andta_ar, andta_br)) * 1e12'
.meas tran andta_restore_ps param='(andta_xf - min(andta_af, andta_bf)) * 1e12'
.meas tran andta_excess_ps param='andta_restore_ps - andta_evaluate_ps'
.meas tran andta_restore_pct param='andta_restore_ps / andta_evaluate_ps * 100'
.meas tran andtb_ar when v(andtb_at)='vdd/2' rise=1
.meas tran andtb_br when v(andtb_bt)='vdd/2' rise=1
.meas tran andtb_af when v(andtb_at)='vdd/2' fall=1
.meas tran andtb_bf when v(andtb_bt)='vdd/2' fall=1
.meas tran andtb_xr when v(andtb_t)='vdd/2' rise=1
.meas tran andtb_xf when v(andtb_t)='vdd/2' fall=1
.meas tran andtb_evaluate_ps param='(andtb_xr - max(andtb_ar, andtb_br)) * 1e12'
.meas tran andtb_restore_ps param='(andtb_xf - min(andtb_af, andtb_bf)) * 1e12'
.meas tran andtb_excess_ps param='andtb_restore_ps - andtb_evaluate_ps'
.meas tran andtb_restore_pct param='andtb_restore_ps / andtb_evaluate_ps * 100'
.meas tran andfa_ar when v(andfa_af)='vdd/2' rise=1
.meas tran andfa_br when v(andfa_bt)='vdd/2' rise=1
.meas tran andfa_af when v(andfa_af)='vdd/2' fall=1
.meas tran andfa_bf when v(andfa_bt)='vdd/2' fall=1
.meas tran andfa_xr when v(andfa_f)='vdd/2' rise=1
.meas tran andfa_xf when v(andfa_f)='vdd/2' fall=1
.meas tran andfa_evaluate_ps param='(andfa_xr - max(andfa_ar, andfa_br)) * 1e12'
.meas tran andfa_restore_ps param='(andfa_xf - min(andfa_af, andfa_bf)) * 1e12'
.meas tran andfa_excess_ps param='andfa_restore_ps - andfa_evaluate_ps'
.meas tran andfa_restore_pct param='andfa_restore_ps / andfa_evaluate_ps * 100'
.meas tran andfb_ar when v(andfb_af)='vdd/2' rise=1
.meas tran andfb_br when v(andfb_bt)='vdd/2' rise=1
.meas tran andfb_af when v(andfb_af)='vdd/2' fall=1
.meas tran andfb_bf when v(andfb_bt)='vdd/2' fall=1
.meas tran andfb_xr when v(andfb_f)='vdd/2' rise=1
.meas tran andfb_xf when v(andfb_f)='vdd/2' fall=1
.meas tran andfb_evaluate_ps param='(andfb_xr - max(andfb_ar, andfb_br)) * 1e12'
.meas tran andfb_restore_ps param='(andfb_xf - min(andfb_af, andfb_bf)) * 1e12'
.meas tran andfb_excess_ps param='andfb_restore_ps - andfb_evaluate_ps'
.meas tran andfb_restore_pct param='andfb_restore_ps / andfb_evaluate_ps * 100'
.meas tran xorta_ar when v(xorta_at)='vdd/2' rise=1
.meas tran xorta_br when v(xorta_bf)='vdd/2' rise=1
.meas tran xorta_af when v(xorta_at)='vdd/2' fall=1
.meas tran xorta_bf when v(xorta_bf)='vdd/2' fall=1
.meas tran xorta_xr when v(xorta_t)='vdd/2' rise=1
.meas tran xorta_xf when v(xorta_t)='vdd/2' fall=1
.meas tran xorta_evaluate_ps param='(xorta_xr - max(xorta_ar, xorta_br)) * 1e12'
.meas tran xorta_restore_ps param='(xorta_xf - min(xorta_af, xorta_bf)) * 1e12'
.meas tran xorta_excess_ps param='xorta_restore_ps - xorta_evaluate_ps'
.meas tran xorta_restore_pct param='xorta_restore_ps / xorta_evaluate_ps * 100'
.meas tran xortb_ar when v(xortb_at)='vdd/2' rise=1
.meas tran xortb_br when v(xortb_bf)='vdd/2' rise=1
.meas tran xortb_af when v(xortb_at)='vdd/2' fall=1
.meas tran xortb_bf when v(xortb_bf)='vdd/2' fall=1
.meas tran xortb_xr when v(xortb_t)='vdd/2' rise=1
.meas tran xortb_xf when v(xortb_t)='vdd/2' fall=1
.meas tran xortb_evaluate_ps param='(xortb_xr - max(xortb_ar, xortb_br)) * 1e12'
.meas tran xortb_restore_ps param='(xortb_xf - min(xortb_af, xortb_bf)) * 1e12'
.meas tran xortb_excess_ps param='xortb_restore_ps - xortb_evaluate_ps'
.meas tran xortb_restore_pct param='xortb_restore_ps / xortb_evaluate_ps * 100'
.meas tran excess_ps param='max(max(max(max(max(andta_excess_ps, andtb_excess_ps), andfa_excess_ps), andfb_excess_ps), xorta_excess_ps), xortb_excess_ps)'
.meas tran restore_pct param='max(max(max(max(max(andta_restore_pct, andtb_restore_pct), andfa_restore_pct), andfb_restore_pct), xorta_restore_pct), xortb_restore_pct)'
.end
