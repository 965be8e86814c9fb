* spacing: a stream of tokens along six-deep chains of each cell, at each spacing of a grid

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

* every chain carries the same stream of five tokens, true, true, false, false, true, so that each
* order of two tokens (equal and opposite, true first and false first) meets at the spacing; the
* control block below sets the sources for each spacing
vin_t in_t 0 pwl(0 0 1n 0)
vin_f in_f 0 pwl(0 0 1n 0)

* b: six buffers after a driving buffer; a: six AND gates and x: six XOR gates, each after a
* driving buffer; m: a buffer, four XOR gates and an AND. A seventh level loads the sixth, and no
* driving buffer or seventh level is measured
xb0 in_t in_f b_t0 b_f0 vgnd vpb vnb buflevel
xb1 b_t0 b_f0 b_t1 b_f1 vgnd vpb vnb buflevel
xb2 b_t1 b_f1 b_t2 b_f2 vgnd vpb vnb buflevel
xb3 b_t2 b_f2 b_t3 b_f3 vgnd vpb vnb buflevel
xb4 b_t3 b_f3 b_t4 b_f4 vgnd vpb vnb buflevel
xb5 b_t4 b_f4 b_t5 b_f5 vgnd vpb vnb buflevel
xb6 b_t5 b_f5 b_t6 b_f6 vgnd vpb vnb buflevel
xb7 b_t6 b_f6 b_t7 b_f7 vgnd vpb vnb buflevel
xa0 in_t in_f a_t0 a_f0 vgnd vpb vnb buflevel
xa1 a_t0 a_f0 a_t1 a_f1 vgnd vpb vnb andlevel
xa2 a_t1 a_f1 a_t2 a_f2 vgnd vpb vnb andlevel
xa3 a_t2 a_f2 a_t3 a_f3 vgnd vpb vnb andlevel
xa4 a_t3 a_f3 a_t4 a_f4 vgnd vpb vnb andlevel
xa5 a_t4 a_f4 a_t5 a_f5 vgnd vpb vnb andlevel
xa6 a_t5 a_f5 a_t6 a_f6 vgnd vpb vnb andlevel
xa7 a_t6 a_f6 a_t7 a_f7 vgnd vpb vnb andlevel
xx0 in_t in_f x_t0 x_f0 vgnd vpb vnb buflevel
xx1 x_t0 x_f0 x_t1 x_f1 vgnd vpb vnb xorlevel
xx2 x_t1 x_f1 x_t2 x_f2 vgnd vpb vnb xorlevel
xx3 x_t2 x_f2 x_t3 x_f3 vgnd vpb vnb xorlevel
xx4 x_t3 x_f3 x_t4 x_f4 vgnd vpb vnb xorlevel
xx5 x_t4 x_f4 x_t5 x_f5 vgnd vpb vnb xorlevel
xx6 x_t5 x_f5 x_t6 x_f6 vgnd vpb vnb xorlevel
xx7 x_t6 x_f6 x_t7 x_f7 vgnd vpb vnb xorlevel
xm1 in_t in_f m_t1 m_f1 vgnd vpb vnb buflevel
xm2 m_t1 m_f1 m_t2 m_f2 vgnd vpb vnb xorlevel
xm3 m_t2 m_f2 m_t3 m_f3 vgnd vpb vnb xorlevel
xm4 m_t3 m_f3 m_t4 m_f4 vgnd vpb vnb xorlevel
xm5 m_t4 m_f4 m_t5 m_f5 vgnd vpb vnb xorlevel
xm6 m_t5 m_f5 m_t6 m_f6 vgnd vpb vnb andlevel
xm7 m_t6 m_f6 m_t7 m_f7 vgnd vpb vnb andlevel

* the operating point of the whole deck at -40 C needs more than the default 100 iterations
.option method=gear rshunt=1e12 itl1=1000

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* tokens of 200 ps with 10 ps edges from 0.5 ns, one spacing apart; the run ends 3 ns after the last
* token starts, because at ss, -40 C and 1.60 V the sixth level's last pulse ends 1.9 ns after it. The sources are altered rather than the deck reset, because a reset parses the deck
* and loads the device models again
let vdd = @vvpb[dc]
let half = vdd / 2
let t1 = 0.5n
let width = 200p
let edge = 10p
let tail = 3n

* the spacings run from the widest down. Below the first at which some level of a chain does not
* carry three true and two false pulses, or its rails do not fall to a tenth of VDD between each
* two, only the stated spacings are run: 600 ps, and 350 ps at 1.80 V, the supply of the typical
* point. The post script needs the rest only down to its own first failure, which is no lower
let failed = 0
let typical = abs(vdd - 1.8) lt 0.005
foreach s 1000 900 800 700 650 625 600 575 550 525 500 475 450 425 400 375 350 325 300 275 250
  if (failed = 1) and ($s <> 600) and (($s <> 350) or (typical = 0))
    continue
  end
  let gap = $s * 1e-12
  set true_points = ( 0 0 )
  set false_points = ( 0 0 )
  foreach k 0 1 2 3 4
    let start = t1 + $k * gap
    let top = start + edge
    let end = start + width
    let low = end + edge
    if ($k = 2) or ($k = 3)
      set false_points = ( $false_points $&start 0 $&top $&vdd $&end $&vdd $&low 0 )
    else
      set true_points = ( $true_points $&start 0 $&top $&vdd $&end $&vdd $&low 0 )
    end
  end
  alter @vin_t[pwl] = [ $true_points ]
  alter @vin_f[pwl] = [ $false_points ]
  let stop = t1 + 4 * gap + tail
  tran 2p $&stop 0 10p
  wrdata spacing_{$s}.dat v(b_t1) v(b_f1) v(b_t2) v(b_f2) v(b_t3) v(b_f3) v(b_t4) v(b_f4) v(b_t5) v(b_f5) v(b_t6) v(b_f6) v(a_t1) v(a_f1) v(a_t2) v(a_f2) v(a_t3) v(a_f3) v(a_t4) v(a_f4) v(a_t5) v(a_f5) v(a_t6) v(a_f6) v(x_t1) v(x_f1) v(x_t2) v(x_f2) v(x_t3) v(x_f3) v(x_t4) v(x_f4) v(x_t5) v(x_f5) v(x_t6) v(x_f6) v(m_t1) v(m_f1) v(m_t2) v(m_f2) v(m_t3) v(m_f3) v(m_t4) v(m_f4) v(m_t5) v(m_f5) v(m_t6) v(m_f6)
  wrdata spacing_d_{$s}.dat v(xb1.x1.d_t) v(xb1.x1.d_f) v(xb2.x1.d_t) v(xb2.x1.d_f) v(xb3.x1.d_t) v(xb3.x1.d_f) v(xb4.x1.d_t) v(xb4.x1.d_f) v(xb5.x1.d_t) v(xb5.x1.d_f) v(xb6.x1.d_t) v(xb6.x1.d_f) v(xa1.x1.d_t) v(xa1.x1.d_f) v(xa2.x1.d_t) v(xa2.x1.d_f) v(xa3.x1.d_t) v(xa3.x1.d_f) v(xa4.x1.d_t) v(xa4.x1.d_f) v(xa5.x1.d_t) v(xa5.x1.d_f) v(xa6.x1.d_t) v(xa6.x1.d_f) v(xx1.x1.d_t) v(xx1.x1.d_f) v(xx2.x1.d_t) v(xx2.x1.d_f) v(xx3.x1.d_t) v(xx3.x1.d_f) v(xx4.x1.d_t) v(xx4.x1.d_f) v(xx5.x1.d_t) v(xx5.x1.d_f) v(xx6.x1.d_t) v(xx6.x1.d_f) v(xm1.x1.d_t) v(xm1.x1.d_f) v(xm2.x1.d_t) v(xm2.x1.d_f) v(xm3.x1.d_t) v(xm3.x1.d_f) v(xm4.x1.d_t) v(xm4.x1.d_f) v(xm5.x1.d_t) v(xm5.x1.d_f) v(xm6.x1.d_t) v(xm6.x1.d_f)
  wrdata spacing_r_{$s}.dat v(xb1.x1.r_t) v(xb1.x1.r_f) v(xb2.x1.r_t) v(xb2.x1.r_f) v(xb3.x1.r_t) v(xb3.x1.r_f) v(xb4.x1.r_t) v(xb4.x1.r_f) v(xb5.x1.r_t) v(xb5.x1.r_f) v(xb6.x1.r_t) v(xb6.x1.r_f) v(xa1.x1.r_t) v(xa1.x1.r_f) v(xa2.x1.r_t) v(xa2.x1.r_f) v(xa3.x1.r_t) v(xa3.x1.r_f) v(xa4.x1.r_t) v(xa4.x1.r_f) v(xa5.x1.r_t) v(xa5.x1.r_f) v(xa6.x1.r_t) v(xa6.x1.r_f) v(xx1.x1.r_t) v(xx1.x1.r_f) v(xx2.x1.r_t) v(xx2.x1.r_f) v(xx3.x1.r_t) v(xx3.x1.r_f) v(xx4.x1.r_t) v(xx4.x1.r_f) v(xx5.x1.r_t) v(xx5.x1.r_f) v(xx6.x1.r_t) v(xx6.x1.r_f) v(xm1.x1.r_t) v(xm1.x1.r_f) v(xm2.x1.r_t) v(xm2.x1.r_f) v(xm3.x1.r_t) v(xm3.x1.r_f) v(xm4.x1.r_t) v(xm4.x1.r_f) v(xm5.x1.r_t) v(xm5.x1.r_f) v(xm6.x1.r_t) v(xm6.x1.r_f) i(v.xb1.vp) i(v.xb2.vp) i(v.xb3.vp) i(v.xb4.vp) i(v.xb5.vp) i(v.xb6.vp) i(v.xa1.vp) i(v.xa2.vp) i(v.xa3.vp) i(v.xa4.vp) i(v.xa5.vp) i(v.xa6.vp) i(v.xx1.vp) i(v.xx2.vp) i(v.xx3.vp) i(v.xx4.vp) i(v.xx5.vp) i(v.xx6.vp) i(v.xm1.vp) i(v.xm2.vp) i(v.xm3.vp) i(v.xm4.vp) i(v.xm5.vp) i(v.xm6.vp)

  let last = length(time) - 1
  let before = last - 1
  let valid = vdd / 10
  foreach chain b a x m
    foreach level 1 2 3 4 5 6
      let rail_t = v({$chain}_t{$level})
      let rail_f = v({$chain}_f{$level})
      let above = rail_t gt half
      let rises_t = mean(above[1,$&last] gt above[0,$&before]) * last
      let above = rail_f gt half
      let rises_f = mean(above[1,$&last] gt above[0,$&before]) * last
      let higher = (rail_t gt rail_f) * rail_t + (rail_t le rail_f) * rail_f
      let above = higher gt valid
      let tokens = mean(above[1,$&last] gt above[0,$&before]) * last
      if (abs(rises_t - 3) gt 0.5) or (abs(rises_f - 2) gt 0.5) or (tokens lt 4.5)
        let failed = 1
      end
    end
  end
  destroy all
end
.endc
.end
