* skew: one token along two six-deep chains whose B inputs arrive late, at each skew of a grid

.param skew_ps=100 width=200p edge=10p t1=0.5n
.param skew={skew_ps*1e-12}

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

vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
vtok tok 0 pwl(0 0 {t1} 0 {t1+edge} {vdd} {t1+width} {vdd} {t1+width+edge} 0)
vnil nil 0 0

* a seventh level loads the sixth, and is not measured
xs1 tok nil s_t1 s_f1 vgnd vpb vnb buflevel
xs2 s_t1 s_f1 s_t2 s_f2 vgnd vpb vnb xorskewed
xs3 s_t2 s_f2 s_t3 s_f3 vgnd vpb vnb xorskewed
xs4 s_t3 s_f3 s_t4 s_f4 vgnd vpb vnb xorskewed
xs5 s_t4 s_f4 s_t5 s_f5 vgnd vpb vnb xorskewed
xs6 s_t5 s_f5 s_t6 s_f6 vgnd vpb vnb andskewed
xs7 s_t6 s_f6 s_t7 s_f7 vgnd vpb vnb andlevel

* the same with AND gates alone, which lose a token at a smaller skew than the XOR gates
xn1 tok nil n_t1 n_f1 vgnd vpb vnb buflevel
xn2 n_t1 n_f1 n_t2 n_f2 vgnd vpb vnb andskewed
xn3 n_t2 n_f2 n_t3 n_f3 vgnd vpb vnb andskewed
xn4 n_t3 n_f3 n_t4 n_f4 vgnd vpb vnb andskewed
xn5 n_t4 n_f4 n_t5 n_f5 vgnd vpb vnb andskewed
xn6 n_t5 n_f5 n_t6 n_f6 vgnd vpb vnb andskewed
xn7 n_t6 n_f6 n_t7 n_f7 vgnd vpb vnb andlevel

* the operating point of the whole deck at -40 C needs more than the default 100 iterations, and
* breakpoints closer than 0.1 ps stopped the skewed chains with a time step too small
.option method=gear rshunt=1e12 itl1=1000 minbreak=1e-13
.tran 2p 4n 0 10p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* the skews run from the least up, and stop after the first at which some level does not carry one
* pulse on its true rail and none on its false rail; the post script needs no skew above its own
* first failure, which is no higher. A reset re-parses the deck, but the lines' delays cannot be
* altered in its place: runs after such an alter differed from a fresh deck at 250 ps
let half = @vvpb[dc] / 2
let failed = 0
foreach s 25 50 75 90 100 110 125 150 175 200 225 250 300 350
  if failed = 1
    continue
  end
  alterparam skew_ps = $s
  reset
  run
  wrdata skew_{$s}.dat v(s_t1) v(s_f1) v(s_t2) v(s_f2) v(s_t3) v(s_f3) v(s_t4) v(s_f4) v(s_t5) v(s_f5) v(s_t6) v(s_f6) v(n_t1) v(n_f1) v(n_t2) v(n_f2) v(n_t3) v(n_f3) v(n_t4) v(n_f4) v(n_t5) v(n_f5) v(n_t6) v(n_f6)
  let last = length(time) - 1
  let before = last - 1
  foreach chain s n
    foreach level 1 2 3 4 5 6
      let above = v({$chain}_t{$level}) gt half
      let rises_t = mean(above[1,$&last] gt above[0,$&before]) * last
      let above = v({$chain}_f{$level}) gt half
      let rises_f = mean(above[1,$&last] gt above[0,$&before]) * last
      if (abs(rises_t - 1) gt 0.5) or (rises_f gt 0.5)
        let failed = 1
      end
    end
  end
  destroy all
end
.endc
.end
