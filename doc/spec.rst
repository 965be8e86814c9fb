Specification
=============

The three central dual-rail cells are awp_buf_dr_8, awp_and2_dr_2 and
awp_xor2_dr_2. Each output rail is one self-resetting dynamic stage: a footless
stack of special_nfet_01v8 fingers pulls the dynamic node low when its inputs
arrive, the output inverter raises the rail, and three reset inverters turn the
precharge device on, which restores the node as soon as the inputs have fallen.
A pfet_01v8_hvt keeper, gated by the output, holds the node between tokens.
The schematics are ``cells/awp_buf_dr_8.cdl``, ``cells/awp_and2_dr_2.cdl`` and
``cells/awp_xor2_dr_2.cdl``.

Ports are A_T, A_F, B_T, B_F (not in the buffer), X_T, X_F, VPWR, VGND, VPB and
VNB. A pair is legal when no more than one of its rails is high, and all rails
are low between tokens.

.. list-table:: Sizes (W/L in um)
   :header-rows: 1

   * - device
     - awp_buf_dr_8
     - awp_and2_dr_2, awp_xor2_dr_2
   * - evaluate, special_nfet_01v8
     - 6 fingers of 0.36/0.15 in parallel
     - 3 fingers of 0.36/0.15 at each position of two-high stacks
   * - precharge, pfet_01v8
     - 0.84/0.15
     - 0.42/0.25
   * - keeper, pfet_01v8_hvt
     - 0.42/0.7
     - 0.42/0.7
   * - output inverter, nfet_01v8 and pfet_01v8_hvt
     - 5.12/0.15 and 7.68/0.15
     - 1.28/0.15 and 1.92/0.15
   * - reset inverters (three), nfet_01v8 and pfet_01v8_hvt
     - 0.42/0.15 and 0.42/0.15
     - 0.42/0.15 and 0.42/0.15

The X_F rail of awp_and2_dr_2 shares A_F over B_T and B_F (five stack
positions); every other rail is one or two two-high stacks.

Sizing
------

The evaluate stack must overpower the precharge device, so that a held input
leaves the dynamic node low and the output high (the ratio rule). A long
precharge device meets the rule but restores the node slowly, and every gate
then stretches a pulse by the difference between restore and evaluation. The
sizes above trade the two: with three fingers at each stack position and a
0.25 um precharge device, the held node stays below 9 % of VDD at the worst
section of the sweep, against 15 % allowed, and a pulse grows by at most about
220 ps at each level. The buffer has one stack position and a heavy output
inverter, so a wider and shorter precharge device restores its larger node.

The keeper is 0.7 um long, where its current falls with L in every section
(``benches/tests/test_keeper_length.py``). At L 0.36 to 0.6 um the ss model of
pfet_01v8_hvt is broken, and a longer keeper is stronger there.

Timing of tokens
----------------

A token is a pulse on one rail of every pair. A gate's output pulse lasts as
long as its input pulse plus the difference between restore and evaluation, or
as long as its reset loop, whichever is longer. Pulses therefore grow along a
chain, and the least spacing of two tokens is set by the widest pulse at the
deepest level, not by one gate's reset loop. For chains up to six gates deep
fed with pulses of 200 ps, the library's least token spacing is 2.0 ns. The
measured growth is 77 ps a level at tt and 219 ps a level in the fast n, slow p
section at −40 °C and 1.60 V, where the sixth level's pulse is 1.47 ns wide and
0.53 ns of spacer remain, against some 0.3 ns that a gate needs to restore its
node and release its reset. At 1.5 ns the two tokens merged there. Ten stage
delays (4 + 2n for a reset chain of n = 3) hold for one gate only.

The late input of a gate shortens its output pulse by the skew. The pulse bench
delays every B input by 100 ps, an assumed worst arrival skew that stands until
the routed parity block gives its own.

The Liberty ``max_transition`` of the dual-rail cells is 1.0 ns, the largest
slew of their tables. A slow input edge hands the dynamic node from the
precharge device to the weak keeper while the stack still conducts, which can
give a second token. The slew bench shows one token at every slew up to 1.5 ns
at the largest load in every section of the sweep.

Rows
----

Every row holds at the sign-off corners tt (1.80 V, 25 °C) and ss (1.60 V,
100 °C) under ``signoff``, on the schematics until the layouts exist, and is
swept by ``make margins`` over the model sections tt, ss, ff and the two skewed
sections, at −40 and 100 °C and at 1.60 and 1.95 V. Each figure is the worst
over the three cells.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - row (figure)
     - limit
     - derivation
   * - held_node (held.d_pct)
     - ≤ 15 % of VDD
     - The ratio rule. With every sensitising code held high for 100 ns and
       the precharge on, the evaluating node must stay below the threshold of
       the output inverter's nfet with margin (15 % is 0.24 V at 1.60 V), so
       that the output stays at VDD.
   * - held_output (held.x_pct)
     - ≥ 90 % of VDD
     - The output of the evaluating rail over the 100 ns of hold stays in the
       valid high band of the logic check (10 % of a rail). A second rising
       edge would need a fall below 50 % first, so the row also excludes one.
   * - held_current (held.current_ratio)
     - ≤ 1.05
     - The held-input current, which Liberty reports as the leakage of the held
       state, over the current of a lone precharge device of the same size
       fully on. It must flow through the precharge device alone; 5 % covers
       the leakage of the other devices and the layout's diffusion geometry.
   * - keeper_noise_margin (keeper.margin_pct)
     - ≥ 25 % of VDD
     - The input level at which the output leaves its valid low (10 % of VDD),
       with the other input of the stack high and the reset node held high, so
       that the precharge stays off and only the keeper holds the node. A low
       input may sit at 10 % of VDD (the driving gate's valid low) and carry
       15 % of VDD of coupled noise, the share that a full-swing neighbour on
       a minimum-spaced li1 or met1 wire of equal length couples while the
       victim's own driver holds it.
   * - keeper_droop (keeper.droop_pct)
     - ≤ 10 % of VDD
     - The fall of a dynamic node in a spacer of any length (the operating
       point with the inputs of the stack low, one of them high where the
       code allows it). Within 10 % the output inverter's pfet stays off and
       its output in the valid low band.
   * - keeper_contention (keeper.contention_pct)
     - ≤ 10 %
     - The keeper's current over the stack's, with the node held at VDD/2. The
       keeper then slows evaluation by at most about 10 %, and a keeper in the
       broken range of the ss model (80 uA at L 0.40 um) fails the row.
   * - keeper_evaluate (keeper.evaluate_ps), a goal
     - ≤ 150 ps
     - The evaluate delay from a 20 ps step with the keeper on at the start and
       5 fF of load. The row is printed and gates nothing; keeper_contention is
       the binding check of the keeper's contention.
   * - pulse_tokens (pulse.wrong)
     - 0 levels
     - Two six-deep chains (buffer, four XOR gates, AND) carry two equal
       tokens and two opposite tokens at the least token spacing of 2.0 ns. At
       every level each token is one pulse on its own rail.
   * - pulse_spacer (pulse.spacer_pct)
     - ≤ 10 % of VDD
     - Between the two equal tokens every output returns to its valid low, so
       the next gate sees a full spacer.
   * - pulse_overlap (pulse.overlap_ps)
     - 0 ps
     - For opposite tokens the two rails of a level are never high together,
       which would be an illegal code.
   * - pulse_node (pulse.d_pct)
     - ≤ 10 % of VDD
     - Every evaluation along the chains takes its dynamic node below 10 % of
       VDD, so no token leaves charge behind for the next.
   * - pulse_least_margin (pulse.least_margin)
     - ≥ 2
     - The narrowest pulse that any gate emits (along the chains, in the
       skewed chain and from single gates under their least evaluating pulse)
       over the widest of the three cells' least evaluating input pulses
       (found among pulses of 10 to 130 ps). A pulse can then shrink by half
       along a chain before it stops evaluating the next gate.
   * - pulse_skewed_width (pulse.skewed_last_ps)
     - ≥ 180 ps
     - The last pulse of a six-deep chain whose B inputs arrive 100 ps late,
       from an input pulse of 200 ps. It must be twice the widest least
       evaluating pulse of the sweep, 90 ps (awp_xor2_dr_2 in the slow n, fast
       p section at 100 °C and 1.60 V).
   * - crowbar_share (pulse.crowbar_pct)
     - ≤ 50 %
     - The charge drawn while a rail's precharge is on and its output still
       high, for the two token pairs of the chains at the least spacing, as a
       share of all charge drawn. At 50 % the overlap costs as much as the
       switching, and a token at most twice its switching energy.
   * - slew_single_token (slew.single_ns)
     - ≥ 1.0 ns
     - The largest input slew (20 % to 80 %) up to which every cell, driving
       its largest Liberty load, gives exactly one output token for one input
       pulse. It must reach the Liberty ``max_transition``.

Margins
-------

The table below is written by ``make margins``, which runs the same decks
(``benches/*.sp`` with their post scripts) at every point of the sweep, on the
schematics of the elbow8 names; the elbow16 schematics are the same circuits.
Sections are named by the currents of a 1 um nfet_01v8 and pfet_01v8 at 1.8 V
and 25 °C against tt, because the kit's labels of the skewed sections are the
other way round. The held and keeper rows are also run with mismatch (the
``_mm`` sections) at their worst point of the sweep, and must hold at the mean
moved four sigma towards the limit. ``make margins-check`` fails CI where the
recorded sweep is older than the schematics, decks or configuration, or
records a miss that ``signoff/pending`` does not list. It also runs the held and
keeper benches at tt, whose figures must agree with those of ``signoff`` at tt
within 0.05 or 1 %, whichever is larger. The noise margin of awp_and2_dr_2
with A_T noisy, found on the keeper bench's ramp, must agree within 20 mV with
one found by bisection over operating points.

.. margins-begin

.. list-table:: Sweep over sections, temperatures and supplies (schematics), from ``make margins (benches/margins.py --config signoff/elbow8.toml)``
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - met
   * - held_node
     - ≤ 15 % of VDD
     - 8.559
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - held_output
     - ≥ 90 % of VDD
     - 99.97
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - held_current
     - ≤ 1.05
     - 0.9985
     - fast n, slow p (sf), -40 °C, 1.60 V
     - yes
   * - keeper_noise_margin
     - ≥ 25 % of VDD
     - 26.26
     - fast n, slow p (sf), 100 °C, 1.95 V
     - yes
   * - keeper_droop
     - ≤ 10 % of VDD
     - 0.005577
     - fast n, slow p (sf), 100 °C, 1.60 V
     - yes
   * - keeper_contention
     - ≤ 10 %
     - 9.81
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - pulse_tokens
     - ≤ 0 levels
     - 0
     - typical n, typical p (tt), 25 °C, 1.80 V
     - yes
   * - pulse_spacer
     - ≤ 10 % of VDD
     - 0
     - typical n, typical p (tt), 25 °C, 1.80 V
     - yes
   * - pulse_overlap
     - ≤ 0 ps
     - 0
     - typical n, typical p (tt), 25 °C, 1.80 V
     - yes
   * - pulse_node
     - ≤ 10 % of VDD
     - 1.095
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - pulse_least_margin
     - ≥ 2
     - 2.308
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - pulse_skewed_width
     - ≥ 180 ps
     - 152.9
     - slow n, fast p (fs), 100 °C, 1.95 V
     - no
   * - crowbar_share
     - ≤ 50 %
     - 38.28
     - fast n, slow p (sf), 100 °C, 1.95 V
     - yes
   * - slew_single_token
     - ≥ 1 ns
     - 1.5
     - typical n, typical p (tt), 25 °C, 1.80 V
     - yes

.. list-table:: Mismatch, 30 samples at the worst point of the first row of each bench, judged at the mean moved 4 sigma towards the limit
   :header-rows: 1

   * - row
     - limit
     - mean
     - sigma
     - mean ± 4 sigma
     - where
     - met
   * - held_node
     - ≤ 15
     - 8.941
     - 0.166
     - 9.606
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - held_output
     - ≥ 90
     - 99.97
     - 0.00111
     - 99.96
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - held_current
     - ≤ 1.05
     - 1.028
     - 0.0245
     - 1.126
     - slow n, fast p (fs), 100 °C, 1.95 V
     - no
   * - keeper_noise_margin
     - ≥ 25
     - 25.71
     - 0.511
     - 23.66
     - fast n, slow p (sf), 100 °C, 1.95 V
     - no
   * - keeper_droop
     - ≤ 10
     - 0.007634
     - 0.00144
     - 0.0134
     - fast n, slow p (sf), 100 °C, 1.95 V
     - yes
   * - keeper_contention
     - ≤ 10
     - 3.525
     - 0.0576
     - 3.755
     - fast n, slow p (sf), 100 °C, 1.95 V
     - yes

.. margins-end
