* slew: one input pulse with slow edges must give one output token, at the largest load

.param t1=0.5n hold=3n

* ramp lasts the 20 % to 80 % slew over 0.6; each gate drives the largest load of its Liberty tables
.subckt bufslew y vgnd vpb vnb params: slew=100p
vm m 0 pwl(0 0 {t1} 0 {t1+slew/0.6} {vdd} {t1+slew/0.6+hold} {vdd} {t1+2*slew/0.6+hold} 0)
vh h 0 {vdd}
x1 m 0 y z h vgnd vpb vnb TEMPLATE__awp_buf_dr_8
cy y 0 0.28p
.ends
.subckt and2slew y vgnd vpb vnb params: slew=100p
vm m 0 pwl(0 0 {t1} 0 {t1+slew/0.6} {vdd} {t1+slew/0.6+hold} {vdd} {t1+2*slew/0.6+hold} 0)
vh h 0 {vdd}
x1 m 0 h 0 y z h vgnd vpb vnb TEMPLATE__awp_and2_dr_2
cy y 0 0.07p
.ends
.subckt xor2slew y vgnd vpb vnb params: slew=100p
vm m 0 pwl(0 0 {t1} 0 {t1+slew/0.6} {vdd} {t1+slew/0.6+hold} {vdd} {t1+2*slew/0.6+hold} 0)
vh h 0 {vdd}
x1 m 0 0 h y z h vgnd vpb vnb TEMPLATE__awp_xor2_dr_2
cy y 0 0.07p
.ends

vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0

xbuf100 ybuf100 vgnd vpb vnb bufslew slew=100p
xbuf200 ybuf200 vgnd vpb vnb bufslew slew=200p
xbuf300 ybuf300 vgnd vpb vnb bufslew slew=300p
xbuf500 ybuf500 vgnd vpb vnb bufslew slew=500p
xbuf800 ybuf800 vgnd vpb vnb bufslew slew=800p
xbuf1200 ybuf1200 vgnd vpb vnb bufslew slew=1200p
xbuf1500 ybuf1500 vgnd vpb vnb bufslew slew=1500p
xand2100 yand2100 vgnd vpb vnb and2slew slew=100p
xand2200 yand2200 vgnd vpb vnb and2slew slew=200p
xand2300 yand2300 vgnd vpb vnb and2slew slew=300p
xand2500 yand2500 vgnd vpb vnb and2slew slew=500p
xand2800 yand2800 vgnd vpb vnb and2slew slew=800p
xand21200 yand21200 vgnd vpb vnb and2slew slew=1200p
xand21500 yand21500 vgnd vpb vnb and2slew slew=1500p
xxor2100 yxor2100 vgnd vpb vnb xor2slew slew=100p
xxor2200 yxor2200 vgnd vpb vnb xor2slew slew=200p
xxor2300 yxor2300 vgnd vpb vnb xor2slew slew=300p
xxor2500 yxor2500 vgnd vpb vnb xor2slew slew=500p
xxor2800 yxor2800 vgnd vpb vnb xor2slew slew=800p
xxor21200 yxor21200 vgnd vpb vnb xor2slew slew=1200p
xxor21500 yxor21500 vgnd vpb vnb xor2slew slew=1500p

.tran 10p {t1+2*1.5n/0.6+hold+3n}

.control
set wr_singlescale
set wr_vecnames
run
wrdata slew.dat v(ybuf100) v(ybuf200) v(ybuf300) v(ybuf500) v(ybuf800) v(ybuf1200) v(ybuf1500) v(yand2100) v(yand2200) v(yand2300) v(yand2500) v(yand2800) v(yand21200) v(yand21500) v(yxor2100) v(yxor2200) v(yxor2300) v(yxor2500) v(yxor2800) v(yxor21200) v(yxor21500)
.endc
.end
