Specification
=============

The three central dual-rail cells are awp_buf_dr_8, awp_and2_dr_2 and
awp_xor2_dr_2. Each output rail is one self-resetting dynamic stage. A footless
stack of special_nfet_01v8 fingers pulls the dynamic node D low when its inputs
arrive, the output inverter raises the rail X, and three reset inverters from X
pull the reset node R low. The pull-up of D is a pfet_01v8 gated by R, next to
D, in series with the pull-up dual of the stack on the VPWR side: a pfet on
every input of the stack, in parallel where the stack has them in series and in
series where the stack has them in parallel. The pull-up therefore conducts
only once the stack has turned off, and restores D as soon as the inputs fall
after R has gone low. A pfet_01v8_hvt keeper, gated by X, holds D between
tokens. The schematics ``cells/awp_buf_dr_8.cdl``, ``cells/awp_and2_dr_2.cdl``
and ``cells/awp_xor2_dr_2.cdl`` are written by ``cells/generate.py``.

Each position of a stack is written as one instance whose m and mult give its
count of 0.36 um fingers. m multiplies the device's current and charge, and
mult scales the kit's mismatch as for that many separate fingers. ngspice then
evaluates a position once rather than once a finger, and each position draws
its mismatch once, with the spread of its fingers together. The layouts draw
the fingers one by one, and netgen with the kit's set-up matches them against
one instance of equal m and mult. The runs that compared the two ways of
writing a stack are recorded with their figures (Design review, Records of the
specification's trials).

Ports are A_T, A_F, B_T, B_F (not in the buffer), X_T, X_F, VPWR, VGND, VPB and
VNB. A pair is legal when no more than one of its rails is high, and all rails
are low between tokens (the spacer).

.. list-table:: Sizes (W/L in um)
   :header-rows: 1

   * - device
     - awp_buf_dr_8
     - awp_and2_dr_2, awp_xor2_dr_2
   * - evaluate, special_nfet_01v8
     - 4 fingers of 0.36/0.15 in parallel
     - 4 fingers of 0.36/0.15 at the top (A) of each two-high stack, 6 at
       the bottom (B)
   * - reset and data pull-up, pfet_01v8
     - 7.56/0.15
     - 2.52/0.15 on the AND true rail, 3.36/0.15 on the AND false rail and
       both XOR rails
   * - keeper, pfet_01v8_hvt
     - 0.63/0.7
     - 0.63/0.7
   * - output inverter, nfet_01v8 and pfet_01v8_hvt
     - 5.12/0.15 and 7.68/0.15
     - 2.4/0.15 and 2.52/0.15
   * - first reset inverter, nfet_01v8 and pfet_01v8
     - 0.42/0.55 and 0.84/0.15
     - 0.42/0.55 and 0.84/0.15
   * - second reset inverter, nfet_01v8 and pfet_01v8
     - 0.84/0.15 and 0.84/0.15
     - 0.84/0.15 and 0.84/0.15
   * - third reset inverter (drives R), nfet_01v8 and pfet_01v8
     - 0.84/0.15 and 1.68/0.15
     - 0.84/0.15 and 1.68/0.15

The X_F stack of awp_and2_dr_2 is three two-high stacks, A_F over B_T, A_F over
B_F and A_T over B_F, as the XOR rails are two. A_F then drives two top
positions, as A_T does, and D_F carries the drains of three. Its pull-up is
(A_T ∥ B_F) in series with (A_F ∥ B_T–B_F), so the longest series path from
VPWR to D holds four pfets (the reset device, B_F, B_T and A_T or B_F). The XOR
rails have three (the reset device and one pfet of each parallel pair).

Sizing
------

The stack is 4 fingers at the top and 6 at the bottom. The lower device's
source sits at VGND, and the wider bottom position speeds the discharge of the
middle node. The keeper, 0.63/0.7, is sized by the noise margin in the fast n,
slow p section at 100 °C and 1.95 V, the section where the keeper is weakest
against the stack. A keeper 0.42 um wide missed the 25 % row there on the gate
before the loop change (Design review, Records of the specification's
trials). The keeper's length stays 0.7 um, where its current falls with L in
every section (``benches/tests/test_keeper_length.py``). At L 0.36 to 0.6 um
the ss model of pfet_01v8_hvt is broken, and a longer keeper is stronger
there.

The pull-up must restore D within about one evaluation, so its pfets are wide,
which costs input capacitance on every input. The output inverter's nfet,
2.4 um, pulls X down within the spacer of two tokens at the least spacing. A
narrower nfet, tried on the earlier loop, left the output above its valid low
between two tokens at the stated spacing (Design review, Records of the
specification's trials). The choice against the ratioed gate and other
candidates is measured under Choice of the gate.

Reset loop
----------

The reset loop sets the width of a pulse that a gate regenerates: X rises,
the first reset inverter is slow in the asserting direction (its long nfet),
and the other two turn the reset pfet on hard. The loop releases fast in the
other direction, so that R is high again soon after X falls. A token that
meets a rail whose R is still low evaluates against the pull-up while its
inputs rise, and falls behind the token before it, so the third inverter's
pfet is wide. The delay is held in an nfet rather than in a long
pfet_01v8_hvt, whose current falls more from 1.95 to 1.60 V, so the width
spreads less between the fast sections at 1.95 V, which bind the skew
tolerance, and the slow ones at 1.60 V, which bind the spacing. The skew
tolerance is the regenerated width less the least overlap that evaluates a
gate. The loop is shortest at ff and −40 °C (110 ps of skew at 1.95 V), but
the tolerance is smallest in the slow n, fast p
section at −40 °C and 1.95 V (90 ps), where a short loop meets a slow stack.
A longer loop there lengthens it at tt as well, and costs the spacing.

The loop and the AND false stack were set by trials on the project's own
benches (Design review, Records of the specification's trials). A wider loop
keeps more skew in the fast sections at 1.95 V and costs spacing at tt and at
1.60 V. No loop tried reached the stated spacing at tt, and the two that came
closest kept less skew in the slow n, fast p section at −40 °C and 1.95 V than
the chosen loop, which keeps that of the gate before the trials. A third reset
inverter that raises R as soon as X falls ends the reset before D is restored,
and data pfets of pfet_01v8_hvt leave D short of VDD before the next token in
ss at −40 °C and 1.60 V, so neither is used.

Timing of tokens
----------------

A token is a pulse on one rail of every pair. A gate's output pulse lasts as
long as its reset loop, or as long as its input pulse plus the difference
between restore and evaluation, whichever is longer. A pulse narrower than the
loop is therefore widened to it. A wider one is passed on, and grows along a
chain where restore is slower than evaluation and shrinks towards the loop's
width where it is faster; rows pulse_settle and pulse_growth bound both. The
least spacing of tokens along a six-deep chain, fed with pulses of 200 ps, is
stated as 0.35 ns at tt, 25 °C and 1.80 V, and 0.6 ns in every other section
of the sweep.

The spacing bench sends a stream of five tokens, true, true, false, false and
true, one spacing apart, so that each order of two tokens meets: two equal
tokens on either rail, and two opposite ones with either rail first. The stream
runs along four six-deep chains, one of each cell (buffers, AND gates and XOR
gates, each after a driving buffer) and the mixed chain of a buffer, four XOR
gates and an AND, because a block can hold any of them. Each output drives the
next gate's A pins and 5 fF of wire a rail, and B carries the OR of the
previous level's rails, so every AND gate has B true and every XOR gate B
false. The stated spacings hold under these conditions only. At nfast_hot a
chain of AND gates whose inputs are both false fails pulse_spacer at 0.6 ns,
and so do the AND, XOR and mixed chains with twice that wire. The spacing bench
runs neither case. The least spacing is the narrowest from which every wider
spacing of the grid keeps the stream apart on every chain. The bench runs the
grid from the widest spacing down, and below the first spacing at which some
level loses the order of the stream or a full spacer between two tokens it runs
only the stated spacings; these checks are part of the post script's own, so
the spacings left out all lie below its first failure. ``signoff`` judges the
figures at the stated spacing, and the table of token figures below gives the
least spacing that each section reaches. On the schematics the stream misses
the stated spacing at tt and in ss at −40 °C and 1.60 V. The chains that set
each figure are recorded with the sweep's figures (Design review, Records of
the specification's trials). The spacer narrows level by level after a token
that follows another on the same rail, which evaluates against a pull-up still
on (see Reset loop).

The late input of a gate shortens its output pulse by the skew. The largest
skew of the B inputs at which two six-deep chains (one of XOR gates and an
AND, one of AND gates) keep their token is a library figure, meant to be at
least 100 ps in every section. The skew bench runs its grid from the least
skew up and stops after the first at which some level does not carry one pulse
on its true rail and none on its false rail, which the post script counts as a
lost token too. The pulse bench delays every B input by 100 ps, an assumed
worst arrival skew that stands until the routed parity block gives its own.

The Liberty ``max_transition`` of the dual-rail cells is 1.0 ns, the largest
slew of their tables. A slow input edge hands the dynamic node from the
pull-up to the weak keeper while the stack still conducts, which can give a
second token. The slew bench counts the tokens at every slew up to 1.5 ns at
the largest load.

Rows
----

Every row is judged at the sign-off corners under ``signoff``, on the
schematics until the layouts exist: tt (1.80 V, 25 °C), ss (1.60 V, 100 °C)
and nfast_hot, the kit's sf section at 1.95 V and 100 °C (fast n, slow p),
where the keeper rows bind. A row that misses is listed with its figure on
``signoff/pending``. Every row is also swept by ``make margins`` over the
points of the sweep given under Margins. Each figure is the worst over the
three cells.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - row (figure)
     - limit
     - derivation
   * - held_node (held.d_pct)
     - ≤ 15 % of VDD
     - With every sensitising code held high for 100 ns and the reset loop
       free, the evaluating node must stay below the threshold of the output
       inverter's nfet with margin (15 % is 0.24 V at 1.60 V), so that the
       output stays at VDD. The pull-up cannot conduct while the stack does,
       so the node sits near VGND, and the row catches a pull-up that
       fights the stack. The node is read from its first fall below 2 % of
       VDD, so charge that the falling R shares with it counts, and the
       figure does not read below about 2 %.
   * - held_output (held.x_pct)
     - ≥ 90 % of VDD
     - The output of the evaluating rail over the 100 ns of hold stays in the
       valid high band of the logic check (10 % of a rail). A second rising
       edge would need a fall below 50 % first, so the row also excludes one.
   * - held_current (held.current_ua)
     - ≤ 1 uA
     - The supply current of a cell with a sensitising code held high, which
       Liberty reports as the leakage of the held state. The ratioed gate
       drew a precharge device's full current here and the row compared it
       with a lone device. The conditioned pull-up is off while its stack
       conducts, so the same hazard, a path from VPWR to VGND through the
       held stack, is bounded as an absolute current: 1 uA is several times
       the leakage of a cell at ff, 100 °C and 1.95 V and far below the
       tens of microamperes of any conducting pfet.
   * - keeper_noise_margin (keeper.margin_pct)
     - ≥ 25 % of VDD
     - The input level at which the output leaves its valid low (10 % of VDD),
       with the other input of the stack high and the reset node held high, so
       that the precharge stays off and only the keeper holds the node. A low
       input may sit at 10 % of VDD (the driving gate's valid low) and carry
       15 % of VDD of coupled noise, the share that a full-swing neighbour on
       a minimum-spaced li1 or met1 wire of equal length couples while the
       victim's own driver holds it. The input ramps over 2 us, slowly
       enough for the figure of a DC sweep.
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
     - Six-deep chains of one cell each (buffers, AND gates with true and
       with false tokens, XOR gates with true and with false tokens, each
       after a driving buffer) and the skewed chain carry one token. At every
       level it is one pulse on its own rail.
   * - pulse_settle (pulse.settle_pct)
     - ≤ 5 %
     - From the third level on, the width of the pulse along each one-cell
       chain stays within 5 % of the sixth level's width: the gate
       regenerates its pulse. The chains are those of pulse_tokens and a
       chain of buffers with no wire load, the lightest load a stage sees.
   * - pulse_growth (pulse.growth_pct)
     - −1 to 1 % a level
     - The change of the width from the third to the sixth level, a level.
       A gate whose output follows its input would carry the difference of
       restore and evaluation into every level, so the width of a long path
       would have no bound.
   * - pulse_restore (restore.restore_pct)
     - ≤ 100 % of evaluate
     - Restore, from the first input fall to the output fall, over evaluation,
       from the later input rise to the output rise, with each input driven by
       a buffer and the two falls 50 ps apart in either order. Restore no
       slower than evaluation keeps a pulse wider than the reset loop from
       growing.
   * - pulse_least_margin (pulse.least_margin)
     - ≥ 2
     - The narrowest pulse that any gate emits (along the chains, in the
       skewed chain and from single gates under their least evaluating pulse)
       over the widest of the three cells' least evaluating input pulses
       (found among pulses of 10 to 130 ps). A pulse can then shrink by half
       before it stops evaluating the next gate.
   * - pulse_skewed_width (pulse.skewed_last_ps)
     - ≥ 180 ps
     - The last pulse of a six-deep chain whose B inputs arrive 100 ps late,
       from an input pulse of 200 ps. It must be twice the widest least
       evaluating pulse of the first gate's sweep, 90 ps (the ratioed
       awp_xor2_dr_2 in the slow n, fast p section at 100 °C and 1.60 V).
   * - pulse_skew (skew.skew_ps)
     - ≥ 100 ps
     - The largest arrival skew of the B inputs, on a grid of 25 to 350 ps,
       up to which two six-deep chains, a buffer with four XOR gates and an
       AND, and a buffer with five AND gates, keep their token at every level.
       It must cover the skew that the pulse bench assumes.
   * - pulse_spacing (spacing.spacing_ns), at tt only
     - ≤ 0.35 ns
     - The least spacing of the stream of five tokens along the four six-deep
       chains of the spacing bench, on a grid of 25 ps from 250 to 650 ps
       and 100 ps to 1 ns, from which every wider spacing also passes
       pulse_separate, pulse_spacer, pulse_overlap and pulse_node. A static
       sky130_fd_sc_hd path of six gates and a register cycles in about
       1 ns.
   * - pulse_spacing_aim (spacing.spacing_ns)
     - ≤ 0.6 ns
     - The same figure in every section.
   * - pulse_separate (spacing.wrong)
     - 0 levels
     - At the stated spacing (0.35 ns at tt, 0.6 ns elsewhere) every level
       of every chain carries the five tokens of the stream in order, each a
       pulse of its own on its own rail.
   * - pulse_spacer (spacing.spacer_pct)
     - ≤ 10 % of VDD
     - Between two tokens at the stated spacing every output returns to
       its valid low, so the next gate sees a full spacer.
   * - pulse_overlap (spacing.overlap_ps)
     - 0 ps
     - At the stated spacing the two rails of a level are never high
       together, which would be an illegal code.
   * - pulse_node (spacing.d_pct)
     - ≤ 10 % of VDD
     - Every evaluation at the stated spacing takes its dynamic node below
       10 % of VDD, so no token leaves charge behind for the next.
   * - crowbar_share (spacing.crowbar_pct)
     - ≤ 50 %
     - The charge drawn while a rail's reset is low and its output still
       high, for the streams at the stated spacing, as a share of all
       charge drawn. At 50 % the overlap costs as much as the switching, and
       a token at most twice its switching energy.
   * - slew_single_token (slew.single_ns)
     - ≥ 1.0 ns
     - The largest input slew (20 % to 80 %) up to which every cell, driving
       its largest Liberty load, gives exactly one output token for one input
       pulse. It must reach the Liberty ``max_transition``.

Margins
-------

The tables below are written by ``make margins``, which runs the same decks
(``benches/*.sp`` with their post scripts) at every point of the sweep, on the
schematics of the elbow8 names; the elbow16 schematics are the same circuits.
The points are every combination of the model sections, temperatures and
supplies below, and tt at 25 °C and 1.80 V. ``make margins`` refuses to run
where its own points differ from this table.

.. list-table:: Points of the sweep
   :header-rows: 1

   * - model sections
     - temperatures (°C)
     - supplies (V)
   * - tt, ss, ff, sf, fs
     - −40, 100
     - 1.60, 1.95

Sections are named by the currents of a 1 um nfet_01v8 and pfet_01v8 at 1.8 V
and 25 °C against tt, because the kit's labels of the skewed sections are the
other way round. A row that names its corners (pulse_spacing) is judged at
those corners only. The held and keeper rows are also run with mismatch (the
``_mm`` sections) at their worst point of the sweep, and must hold at the mean
moved four sigma towards the limit. ``make margins-check`` fails CI where the
recorded sweep is older than the schematics, decks or configuration, or
records a miss that ``signoff/pending`` does not list.

The sweep loads only the model cards that the cells use (``char/models.py``),
where ``signoff`` loads the whole section of the kit's library.
``python3 -m benches.model_subset`` runs every bench at tt and ss both ways and
compares every figure that the decks and post scripts print. No figure
differed, with the stacks written finger by finger and again with m (Design
review, Records of the specification's trials).

``make margins-check`` runs the held and keeper benches at tt in the sweep's
way, and their figures must agree with those of ``signoff`` at tt to the digits
that ``signoff`` prints (one unit in the last). Two figures are compared with a
second method: the noise margin of awp_and2_dr_2 with A_T and with B_T noisy,
found on the keeper bench's ramp, must agree within 20 mV with one found by
bisection over operating points, and the least token spacing that ``signoff``
gives at tt must agree within 35 ps with a bisection of the spacing in a deck
written separately. That deck sends the same stream along the same four
chains from pulse sources in series, derives B by behavioural sources, and
judges the sixth level of each chain alone: the order of the stream and a full
spacer between each two tokens.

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
     - 21.47
     - slow n, fast p (fs), 100 °C, 1.60 V
     - no
   * - held_output
     - ≥ 90 % of VDD
     - 99.97
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - held_current
     - ≤ 1 uA
     - 0.4713
     - fast n, fast p (ff), 100 °C, 1.95 V
     - yes
   * - keeper_noise_margin
     - ≥ 25 % of VDD
     - 26.28
     - fast n, slow p (sf), 100 °C, 1.95 V
     - yes
   * - keeper_droop
     - ≤ 10 % of VDD
     - 0.005722
     - fast n, slow p (sf), 100 °C, 1.60 V
     - yes
   * - keeper_contention
     - ≤ 10 %
     - 8.266
     - slow n, fast p (fs), 100 °C, 1.95 V
     - yes
   * - pulse_tokens
     - ≤ 0 levels
     - 3
     - slow n, fast p (fs), -40 °C, 1.95 V
     - no
   * - pulse_settle
     - ≤ 5 %
     - 14.26
     - fast n, fast p (ff), -40 °C, 1.95 V
     - no
   * - pulse_growth
     - ≥ -1 and ≤ 1 % a level
     - -4.159
     - fast n, fast p (ff), -40 °C, 1.95 V
     - no
   * - pulse_restore
     - ≤ 100 % of evaluate
     - 188.8
     - fast n, slow p (sf), -40 °C, 1.95 V
     - no
   * - pulse_least_margin
     - ≥ 2
     - 2.544
     - slow n, fast p (fs), -40 °C, 1.95 V
     - yes
   * - pulse_skewed_width
     - ≥ 180 ps
     - 0
     - slow n, fast p (fs), -40 °C, 1.95 V
     - no
   * - pulse_skew
     - ≥ 100 ps
     - 90
     - slow n, fast p (fs), -40 °C, 1.95 V
     - no
   * - pulse_spacing
     - ≤ 0.35 ns
     - 0.4
     - typical n, typical p (tt), 25 °C, 1.80 V
     - no
   * - pulse_spacing_aim
     - ≤ 0.6 ns
     - 0.625
     - slow n, slow p (ss), -40 °C, 1.60 V
     - no
   * - pulse_separate
     - ≤ 0 levels
     - 3
     - typical n, typical p (tt), 25 °C, 1.80 V
     - no
   * - pulse_spacer
     - ≤ 10 % of VDD
     - 100
     - typical n, typical p (tt), 25 °C, 1.80 V
     - no
   * - pulse_overlap
     - ≤ 0 ps
     - 0
     - typical n, typical p (tt), 25 °C, 1.80 V
     - yes
   * - pulse_node
     - ≤ 10 % of VDD
     - 0
     - typical n, typical p (tt), 25 °C, 1.80 V
     - yes
   * - crowbar_share
     - ≤ 50 %
     - 20.71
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
     - 21.57
     - 0.747
     - 24.56
     - slow n, fast p (fs), 100 °C, 1.60 V
     - no
   * - held_output
     - ≥ 90
     - 99.99
     - 0.00148
     - 99.99
     - slow n, fast p (fs), 100 °C, 1.60 V
     - yes
   * - held_current
     - ≤ 1
     - 0.1506
     - 0.00643
     - 0.1764
     - slow n, fast p (fs), 100 °C, 1.60 V
     - yes
   * - keeper_noise_margin
     - ≥ 25
     - 25.46
     - 0.413
     - 23.81
     - fast n, slow p (sf), 100 °C, 1.95 V
     - no
   * - keeper_droop
     - ≤ 10
     - 0.005287
     - 0.000907
     - 0.008916
     - fast n, slow p (sf), 100 °C, 1.95 V
     - yes
   * - keeper_contention
     - ≤ 10
     - 3.185
     - 0.0365
     - 3.331
     - fast n, slow p (sf), 100 °C, 1.95 V
     - yes

.. margins-end

.. tokens-begin

.. list-table:: Token figures at every point of the sweep (schematics), from ``make margins (benches/margins.py --config signoff/elbow8.toml)``
   :header-rows: 1

   * - section, temperature, supply
     - pulse_growth
     - pulse_skew
     - pulse_spacing_aim
   * - typical n, typical p (tt), 25 °C, 1.80 V
     - -0.1801
     - 150
     - 0.4
   * - typical n, typical p (tt), -40 °C, 1.60 V
     - -0.127
     - 175
     - 0.5
   * - typical n, typical p (tt), -40 °C, 1.95 V
     - -0.4716
     - 125
     - 0.325
   * - typical n, typical p (tt), 100 °C, 1.60 V
     - -0.08829
     - 175
     - 0.5
   * - typical n, typical p (tt), 100 °C, 1.95 V
     - 0.08369
     - 150
     - 0.375
   * - slow n, slow p (ss), -40 °C, 1.60 V
     - 0.07175
     - 175
     - 0.625 (unmet)
   * - slow n, slow p (ss), -40 °C, 1.95 V
     - 0.1049
     - 110
     - 0.375
   * - slow n, slow p (ss), 100 °C, 1.60 V
     - -0.05971
     - 175
     - 0.6
   * - slow n, slow p (ss), 100 °C, 1.95 V
     - 0.1357
     - 125
     - 0.45
   * - fast n, fast p (ff), -40 °C, 1.60 V
     - 0.1265
     - 150
     - 0.45
   * - fast n, fast p (ff), -40 °C, 1.95 V
     - -4.159 (unmet)
     - 110
     - 0.3
   * - fast n, fast p (ff), 100 °C, 1.60 V
     - 0.1634
     - 175
     - 0.45
   * - fast n, fast p (ff), 100 °C, 1.95 V
     - -1.155 (unmet)
     - 125
     - 0.35
   * - fast n, slow p (sf), -40 °C, 1.60 V
     - 2.382 (unmet)
     - 225
     - 0.55
   * - fast n, slow p (sf), -40 °C, 1.95 V
     - -1.889 (unmet)
     - 150
     - 0.35
   * - fast n, slow p (sf), 100 °C, 1.60 V
     - 1.799 (unmet)
     - 225
     - 0.5
   * - fast n, slow p (sf), 100 °C, 1.95 V
     - 0.1872
     - 150
     - 0.375
   * - slow n, fast p (fs), -40 °C, 1.60 V
     - 0.08957
     - 110
     - 0.475
   * - slow n, fast p (fs), -40 °C, 1.95 V
     - 0.3037
     - 90 (unmet)
     - 0.35
   * - slow n, fast p (fs), 100 °C, 1.60 V
     - -0.05237
     - 125
     - 0.525
   * - slow n, fast p (fs), 100 °C, 1.95 V
     - -0.2146
     - 110
     - 0.4

.. tokens-end

Choice of the gate
------------------

The circuit was chosen by measured figures of four candidates on the elbow8
schematics, given in the table below:

- the ratioed gate that the library had before (``cells/*.cdl`` at 89573e2),
  whose unconditioned precharge device loses against a held stack,
- a larger stack with a stronger unconditioned precharge,
- a pull-up conditioned on input A's rails alone,
- the chosen pull-up, the full dual of every stack.

Both unconditioned gates carry the difference of restore and evaluation into
every level, so their streams need a far wider spacing, and they draw a
precharge device's current while an input is held. The two conditioned gates
regenerate. Restore exceeds evaluation by less in the full dual than in the
A-rails form, and the full dual keeps the stream apart at a closer spacing, at
tt and in the worst of the four sections. Unlike the A-rails form it does not
rely on the return-to-zero protocol (design review, R17), because it restores
as soon as its stack turns off. Its cost is input capacitance and gate width,
several times those of the ratioed gate. Both conditioned rows carry the loop
and stacks of the present cells, and the ratioed and larger-stack rows keep the
loop of 89573e2. The figures that decided the choice, and two further circuits
that were measured and left out, are in the study's notes (Gate study,
Findings).

.. comparison-begin

.. include:: ../studies/gate/table.rst

.. comparison-end
