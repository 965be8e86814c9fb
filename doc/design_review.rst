Design review
=============

The plan of elbow-grid was reviewed once before any design work. Each finding
below is a failing case that was worked through with short runs on the kit,
and the plan was changed to remove it. The last column names the test or run
that holds the fix. Where that test does not exist yet, the table says so, and
the row of ``signoff/pending`` that keeps it open is named.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Two 0.36 um evaluate fingers in series against a 0.42/0.15 um precharge,
       with the input held high: the dynamic node sits at 0.35 V at tt and
       0.74 V at ss and 100 °C, where the output falls outside the logic
       check's 10 % band, and the loop oscillates in the slow-n fast-p section.
       A held bench at tt alone passes.
     - high
     - Ratio rule: held input and precharge on leave D_T below 15 % of VDD in
       every model section, −40 to 100 °C, 1.60 to 1.95 V. At least two
       parallel evaluate fingers at each stack position, precharge L set by
       the rule.
     - Rows held_node, held_output and held_current of ``benches/held.sp``
       under ``signoff`` at tt and ss (schematics), and over every section,
       −40 and 100 °C and 1.60 and 1.95 V, with mismatch at the worst point, in
       ``make margins``.
   * - R2
     - A chain of six gates with a 300 ps input pulse and a 0.15 um precharge:
       at ss the pulse shrinks stage by stage and dies. A bench of one gate
       into one receiver cannot show it.
     - high
     - The pulse bench is a chain as deep as the parity block's longest path,
       with skewed input arrivals and two tokens at the least spacing, and
       limits on D_T at every level and on the last pulse width.
     - Rows pulse_least_margin and pulse_skewed_width of ``benches/pulse.sp``
       (six-deep chains, B inputs 100 ps late in one of them). The skew is an
       assumption until the routed block exists (``benches:skew``).
   * - R3
     - The compactor leaves a pin between tracks and moving it to the next
       track afterwards lands it on a neighbouring li1 wire, which LVS reports
       as a short.
     - high
     - Pins go on track inside the solve, by an arc from the left edge and a
       new solve until every pin is on track.
     - Not built yet: the compactor and its case in ``tests/cases``
       (``retargeter:compactor``). Today every pin is placed on a track
       crossing when the cell is drawn, and no compaction moves it.
   * - R4
     - NSDM, PSDM and HVTP grown around each device stop short of the cell
       side, which breaks psdm.1 and hvtp.2 between mirrored cells and beside
       ``sky130_fd_sc_hd__inv_1``.
     - high
     - Implant strips to both cell sides, written as mask hints, with the
       elbow8 edges placed 0.38 um from the kit cells' implant corners.
     - ``signoff`` abutment in ``signoff/elbow8.toml`` (with three kit cells)
       and ``signoff/elbow16.toml``, run by ``make test`` in CI. The HVTP
       notch around pfet_01v8 gates is not exercised yet, because no cell has
       such a gate.
   * - R5
     - The ss section of pfet_01v8_hvt is broken between L 0.36 and 0.6 um: a
       keeper at L 0.40 is stronger than at L 0.35 and holds D_T at 0.77 V
       against the full stack, and L 0.45 to 0.6 stops ngspice.
     - high
     - Keeper L of 0.7 um or more, and a contention row in the keeper bench
       at ss.
     - ``benches/tests/test_keeper_length.py`` (current falls with L at the
       chosen 0.7 um in every section, and rises from 0.35 to 0.40 um at ss)
       and the row keeper_contention of ``benches/keeper.sp``.
   * - R6
     - Characterising both edges in separate transients takes 7,200
       transients, about 24 minutes on two cores against 12 planned.
     - high
     - One transient gives both edges of a table point, faults in ``src/``
       belong to elbow16 only, and the budget is kept by count.
     - The characteriser runs one transient for both edges of a point and
       ``make bench-char`` prints the count for one cell at one corner. The
       wall time of ``.ci/run`` is given in each closing note. The dual-rail
       cells, which carry most of the count, are not characterised yet.
   * - R7
     - Folding 2 × 0.36 um into one 0.72 um finger turns special_nfet_01v8
       into nfet_01v8 and fails LVS, and a 0.70 um device folded in two has no
       model.
     - medium
     - Folding never changes the model: special fingers stay 0.36 um, other
       fingers are at least 0.42 um, and a device that cannot be folded fails
       by name.
     - Unit tests in ``tests/unit/test_fold.cpp`` (just below and above
       0.42 um, at and just past the largest finger, a special device, the
       0.70 um case) and ``tests/unit/test_build.cpp``. LVS in both templates
       passes for inv_4; no cell with special fingers is drawn yet.
   * - R8
     - The reset loop keeps the precharge on from the fourth to the tenth stage
       delay, so a second token six stage delays after the first merges with
       it.
     - medium
     - The least token spacing of 4 + 2n stage delays is a figure of the
       specification.
     - Rows pulse_tokens, pulse_spacer, pulse_overlap and crowbar_share of
       ``benches/pulse.sp``, with two tokens at the least spacing of 2.0 ns,
       which the specification derives from measured pulse growth (see C2).
   * - R9
     - The keeper noise margin is 1.23 V at ss and 100 °C but 0.67 V in the
       fast-n slow-p section at 100 °C, which the kit labels sf.
     - medium
     - The keeper bench runs at the fast-n section and 100 °C, and sections
       are named by measured current.
     - Row keeper_noise_margin of ``benches/keeper.sp`` in ``make margins``,
       whose table names each section by its measured currents.
   * - R10
     - A keeper narrowed below 0.42 um extracts as special_pfet_01v8_hvt,
       which has no model at its length, so the fault is caught by a crash.
     - medium
     - The shrunk-keeper fault lengthens the keeper within 0.7 to 1.5 um and
       must fail the noise-margin row.
     - Not built yet: the fault (``faults:shrunk_keeper``).
   * - R11
     - The flow's global placement removes buffers, so the routed block loses
       cells and fails "uses every row cell".
     - medium
     - Every instance of the parity block is set dont_touch before global
       placement.
     - Not built yet: the parity block (``elbow*:routed``).

Second review
-------------

A second reading of the plan and the specification gave four more cases. Each
was run as the shortest simulation that would show it, on the schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - A held input that falls slowly hands the dynamic node from the
       precharge device to the weak keeper while the stack still conducts, so
       the gate might give a second token. No bench drove slow edges, and no
       slew limit was planned.
     - high
     - A slew bench counts the output tokens for one input pulse with slow
       edges at the largest load. Liberty's ``max_transition`` is the largest
       slew of the tables, 1.0 ns, and the row slew_single_token requires one
       token up to it. In simulation the keeper holds the node once the
       precharge device lets go: one token at every slew up to 1.5 ns, in every
       section of the sweep.
     - Row slew_single_token of ``benches/slew.sp`` under ``signoff`` and in
       ``make margins``.
   * - C2
     - Restoring the node through a precharge device weak enough for the ratio
       rule takes longer than evaluation, so every level widens a pulse, and
       tokens at ten stage delays merge within a few levels. A bench that only
       bounds the last pulse's width from below passes merged tokens.
     - high
     - The growth was measured (77 ps a level at tt, 219 ps in the fast n,
       slow p section at −40 °C and 1.60 V). The least token spacing is
       derived from it for chains of six (2.0 ns; at 1.5 ns tokens merged in
       that section), and the pulse bench sends
       equal and opposite tokens at that spacing and requires separate pulses,
       a full spacer and no overlap of the rails at every level.
     - Rows pulse_tokens, pulse_spacer and pulse_overlap of
       ``benches/pulse.sp``.
   * - C3
     - A DC sweep with the reset loop closed can hold the dynamic node near the
       output inverter's threshold by the precharge device, so the node reaches
       VDD/2 only when the input also overpowers the precharge, which reports
       far too much noise margin.
     - medium
     - The noise-margin instances hold the reset node high after an initial
       precharge, and the margin is the input level at which the output leaves
       its valid low, found on a ramp slow against every node. For this gate
       a transient at tt gives 0.788 V for the node at VDD/2 and 0.791 V for
       the output at 10 %, with the loop closed and with the reset held high
       alike, because the keeper lets go at once; the held reset keeps the
       figure right for any output inverter.
     - Row keeper_noise_margin of ``benches/keeper.sp``, and its comparison
       with a bisection over operating points in ``make margins-check``.
   * - C4
     - Every bench used matched devices, so a cell sized just inside a limit at
       its worst section fails in half the silicon under local variation, and
       the sweep named no supply points.
     - medium
     - ``make margins`` sweeps 1.60 and 1.95 V, and runs the held and keeper
       rows with mismatch (30 samples of the ``_mm`` sections) at their worst
       point, where each limit must hold at the mean moved four sigma towards
       it. ``make margins-check`` fails CI on any recorded miss that
       ``signoff/pending`` does not list.
     - The mismatch table of the specification (Margins) and ``make margins-check``.

Review of the gate change
-------------------------

The ratio rule made every gate stretch its pulse, and the least token spacing
of six-deep chains was 2.0 ns. The architecture's review of the gate change
gave six cases against the plan to regenerate the pulse. Each is entered here
with what the chosen circuit (a pull-up conditioned on the data, Specification)
does about it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R12
     - A loop that regenerates to a fixed width gives its narrowest pulse in
       the fast sections, where the arrival skew stays, so a skewed chain
       loses its token there while tt passes.
     - high
     - The skew tolerance is a library figure, found on a grid of skews for
       the six-deep chain with late B inputs, stated for every section and at
       least 100 ps. The reset loop was sized with the skew bench in the fast
       sections at −40 °C and 1.95 V.
     - Row pulse_skew of ``benches/skew.sp`` under ``signoff`` and in
       ``make margins``, and the table of token figures in the specification (Margins).
   * - R13
     - Restore through the reset device and the dual of a two-literal stack
       is slower than evaluation unless the pfets are wide, so pulses on an
       all-XOR path still grow.
     - high
     - Regeneration is measured along six-deep chains of each cell, and
       restore against evaluation in both fall orders, with edges from gates.
       The pull-ups are 3.36 um on the XOR rails and the AND false rail.
       Restore is still slower than evaluation (166 % at tt for the AND false
       rail when B_T falls first), which stays open on the pending list.
     - Rows pulse_settle and pulse_growth of ``benches/pulse.sp``; row
       pulse_restore of ``benches/restore.sp`` (pending).
   * - R14
     - A reset device on the VPWR side leaves the data pfets of idle rails on,
       so evaluation also discharges their internal nodes and the evaluate
       delay grows with the pull-up width.
     - medium
     - The reset pfet sits next to D and the data pfets on the VPWR side
       (``cells/generate.py``).
     - Rows pulse_least_margin and keeper_evaluate.
   * - R15
     - At the widths that R13 needs, the pull-up costs area and input
       capacitance, and the conditioned gate approaches static CMOS with a
       series reset device.
     - high
     - Input capacitance and gate width are columns of the comparison table
       in the specification. The area against the ratioed gate is measured when the
       layouts exist.
     - The comparison table (Choice of the gate); the area table is pending
       with the layouts.
   * - R16
     - A keeper lengthened from 0.7 to 1.5 um moves the noise margin below 25 %
       only in the fast n, slow p section at 100 °C and 1.95 V, and signoff ran
       the benches at tt and ss only, so the fault passed.
     - high
     - signoff judges every row at a third corner, nfast_hot (the kit's sf
       section, 1.95 V, 100 °C). The shrunk-keeper fault lengthens the keepers
       of awp_and2_dr_2 to 1.5 um; the keeper bench then gives 23.6 % there
       against 26.2 % for the cell as drawn.
     - The ``[[fault]]`` shrunk_keeper of ``signoff/elbow8.toml``.
   * - R17
     - A pull-up gated by input A's rails alone stays off when B changes while
       A is held, so the rail stays high while the other rail rises.
     - medium
     - Not chosen. The full dual conducts as soon as its stack turns off,
       whichever input changed.
     - The design review of the chosen gate below (code change without a
       spacer).

Review of the conditioned pull-up
---------------------------------

A reviewer given only the statement of work, the specification and the three
schematics of the conditioned pull-up (reset pfet next to D) tried to break
the gate in ngspice on the elbow8 subcircuits, with its own decks and the kit's
sections. Its decks were not committed. Each finding is entered with the
project's answer; a figure of the project names the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R18
     - Six-deep chains of awp_and2_dr_2 alone, with every B input 100 ps
       late, lose their token in the slow n, fast p section (kit fs) at
       1.95 V: at level 4 at 100 °C and at level 3 at −40 °C. The loop
       regenerates only 153 to 177 ps there, and the chains hold at 75 ps.
     - high
     - Open. The skew bench now runs a six-deep chain of AND gates beside
       its mixed chain (a buffer, four XOR gates and an AND), and its figure
       is the skew that both keep: 125 ps at tt, and 90 ps, the one miss,
       at −40 °C and 1.95 V in that section (``make margins``). The mixed
       chain alone gave 90 ps at
       −40 °C and 1.95 V in that section; lengthening the first reset
       inverter's nfet to L 0.25 um or widening the bottom of the stack to
       8 fingers left it at 90 ps (skew bench on trial schematics), and a
       longer loop costs the spacing at tt. The skew figure of every section
       is stated in the specification, and the misses are on ``signoff/pending``.
     - Row pulse_skew, under ``signoff`` and in ``make margins``.
   * - R19
     - A twelve-deep chain of awp_buf_dr_8 with no wire load grows its pulse
       by about 12 ps a level (322 to 431 ps) in the fast n, slow p section
       (kit sf) at −40 °C and 1.60 V, because restore there is 110 to 113 %
       of evaluation. In ff at −40 °C and 1.95 V the width shrinks from 193
       to 147 ps and settles only at level 9.
     - high
     - Open. The pulse bench's chains carry 5 fF on every level, and its
       buffer chain gave a flat 330 ps in that section (growth −0.25 % a
       level, pulse bench on the schematics). The bench now runs a buffer
       chain with no wire load as well, so rows pulse_growth and
       pulse_settle judge the reviewer's case. That chain grows 3.0 % a
       level there and shrinks 3.7 % a level in ff at −40 °C and 1.95 V
       (``make margins``), both misses on ``signoff/pending``; restore
       against evaluation is row pulse_restore, which misses too.
     - Rows pulse_growth, pulse_settle and pulse_restore, under ``signoff``
       and in ``make margins``.
   * - R20
     - Input edges of 3.0 ns (20 to 80 %) give two or three tokens in the
       fast n, slow p section at 100 °C and 1.95 V.
     - low
     - None needed: one token holds up to 2.0 ns, past the Liberty
       ``max_transition`` of 1.0 ns, which the routed block must meet.
     - Row slew_single_token.
   * - R21
     - Charge sharing into a middle node of the stack, left at VGND by the
       previous token, lowers the quiet rail's node by 3.7 to 4.7 % of VDD on
       the schematic, and by 10.6 to 12.5 % with 1 fF of estimated junction
       on every node (fs, 100 °C, 1.95 V), which is past the 10 % that
       keeper_droop allows in a spacer. The droop row reads an operating
       point and cannot see it.
     - medium
     - Open until the extracted netlists exist. The sequence is to be added
       to the keeper bench and judged on the extracted cells.
     - Pending (keeper bench, charge-sharing sequence).
   * - R22
     - At power-up every dynamic node starts low, so both rails of every
       pair rise together for 60 ps to 3.4 ns, and a gate with a true code
       at its inputs gives a full token on the wrong rail.
     - medium
     - Open. The datasheet states a power-up rule (inputs in the spacer,
       outputs ignored until the supply is valid); a power-on reset is not
       part of the library.
     - Pending (datasheets).
   * - R23
     - A code change with no spacer between (forbidden by the protocol)
       puts both rails of an XOR high for 30 ps, and 21 ps reach the next
       level.
     - low
     - None in the gate: the drivers must give the spacer. The full dual
       restores a rail as soon as its stack turns off, so no rail stays
       high (R17).
     - Not covered by a bench.
   * - R24
     - When R falls with the inputs still high, the reset pfet next to D
       shares the charge of the dual's inner nodes (at VPWR, cut off by the
       off dual) with D. The reviewer read 14.2 % of VDD in ss at 100 °C and
       1.60 V and 13.8 % in fs at 100 °C and 1.95 V on the schematic, while
       the held bench read its node only from 5 ns on, after the step.
     - high
     - The held bench reads the node from its first fall below 2 % of VDD.
       It then gives 21.4 % in ss at 100 °C and 1.60 V and 22.8 % in fs at
       100 °C and 1.95 V (held bench, ``benches/held.sp``), so held_node
       misses and is on ``signoff/pending``. The reviewer's fix, the dual
       next to D and the reset pfet at VPWR, brought the node to 1.9 % but
       lost the token of the XOR chain with true tokens at level 3 at tt
       (pulse bench on those schematics): the dual's inner nodes, cut off at
       VPWR during evaluation, restore D by charge sharing as soon as the
       inputs fall, before R does, so the loop no longer sets the width.
       That order was not kept.
     - Row held_node under ``signoff`` and in ``make margins`` (a miss).
   * - R25
     - The held current in the sweep table (about 1 uA, worst at −40 °C)
       is not the leakage of the held state.
     - low
     - The table was that of the ratioed gate. ``make margins`` rewrites it
       for the chosen gate, where the held current is read over the last
       10 ns of a 100 ns hold.
     - Row held_current in ``make margins``.
   * - R26
     - The sweep table had no figure for eight rows, and the token and
       comparison tables were empty.
     - medium
     - ``make margins`` writes every row that is not a goal and the token
       table; the comparison table is written by the gate study.
     - Specification, Margins and Choice of the gate.
   * - R27
     - The keeper noise margin (26.18 % in sf at 100 °C and 1.95 V on the
       lower input) and two tokens at the stated spacing held.
     - none
     - None.
     - Rows keeper_noise_margin and pulse_separate.

The fix that R24 proposed, the dual next to D and the reset pfet at VPWR, was
given to a second reviewer with the statement of work, the specification and those
schematics alone. It confirmed that the order holds a held node to 9.6 % of
VDD in ss at 100 °C and 1.60 V (23.7 % for the order kept), and broke it
otherwise:

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R28
     - When the inputs fall before R, the pull-up reconnects D to inner
       nodes that were cut off at VDD during evaluation, and the output pulse
       ends with the input: a 160 ps input on the XOR true rail gave a 73 ps
       output at 86 % of VDD and no reset (ss, 100 °C, 1.60 V).
     - high
     - The order was not kept.
     - Pulse bench on those schematics: the XOR chain with true tokens lost
       its token at level 3 at tt.
   * - R29
     - Six-deep XOR chains lose their token at level 4 at tt and level 3 in
       fs; in ff the width shrinks about 14 % a level.
     - high
     - The order was not kept.
     - As R28.
   * - R30
     - The pfets next to D that stay on load it, so evaluation slows by up
       to 86 % (AND false rail with A_F and B_F, 238 ps against 128 ps in ss
       at 100 °C and 1.60 V), and the least evaluating pulse more than
       doubles.
     - high
     - The order was not kept.
     - Row pulse_least_margin.
   * - R31
     - The held_node figure read from the first fall below 10 % of VDD is
       the first output sample after the crossing, so it cannot read below
       about 10 %.
     - low
     - The held bench reads from the first fall below 2 % of VDD, where the
       node has settled to a few mV before R falls; the derivation says that
       the figure does not read below about 2 %.
     - Row held_node.

Review of the loop change
-------------------------

The reset loop was changed to set the pulse's width with a long nfet in the
first reset inverter (0.42/0.55) and pfet_01v8 pfets in all three (0.84,
0.84 and 1.68 um), the output nfet of the AND and XOR went from 1.92 to
2.4 um, and the AND false rail became three two-high stacks. A reviewer given
only the statement of work, the specification and the new schematics with their
generator tried to break it in ngspice with its own decks and its own subset
of the kit's sections, which holds the cards of nfet_01v8, pfet_01v8 and
pfet_01v8_hvt but not those of special_nfet_01v8. Its decks were not
committed. The project's figures are from ``make margins`` on the changed
schematics unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R32
     - A stack position written as one instance with m=4 mult=4 conducts
       as one finger, 184 uA against 736 uA for four instances (tt, 25 °C,
       1.80 V, 1.8 V on gate and drain), so every stack of the generated
       schematics would run at a quarter or a sixth of its strength. The
       file of nfet_01v8 defines special_nfet_01v8 as a subcircuit around
       nfet_01v8 that does not pass m on, and the reviewer's subset loaded
       only that file.
     - none for the project
     - None to the cells. The benches load the special device's own file,
       in which m=4 draws 736 uA as four instances do, with the project's
       subset and with the whole tt section. A test now holds it.
     - char/tests/test_models.py, a stack position of m fingers against
       one finger.
   * - R33
     - The loop's pfet_01v8 devices leak more than hvt ones while a code is
       held: 1.267 uA in fs at 100 °C and 1.60 V and 0.947 uA in ff at
       100 °C and 1.95 V on awp_and2_dr_2, against 0.279 and 0.182 uA before.
     - low
     - None. The reviewer's deck for fs at 100 °C and 1.60 V, run with the
       benches' model subset in place of its own, gives 0.133 uA. The held
       bench's worst is 0.471 uA (ff, 100 °C, 1.95 V) against 0.220 uA
       before the change, within the 1 uA row.
     - Row held_current.
   * - R34
     - Along a chain of AND gates each loaded by the next gate's A alone, a
       false token is wider than a true one: 209 against 197 ps at tt
       (202 and 202 ps before), which shortens the spacer after it.
     - medium
     - None yet. The spacing bench's AND chain keeps its stream apart from
       0.375 ns at tt and the XOR chain from 0.4 ns; 0.425 ns held both
       before.
     - Rows pulse_spacing and pulse_spacer (listed).
   * - R35
     - In ff at −40 °C and 1.95 V a true token narrows by about 19 ps a
       level along that chain (204 to 128 ps by level 5), against 15 ps a
       level before.
     - medium
     - None yet. The pulse bench gives −4.16 % a level and 14.3 % of
       settling there (−3.67 and 12.4 % before), from the buffer chain with
       no wire load.
     - Rows pulse_growth and pulse_settle (listed).
   * - R36
     - The regenerated width in the slow n, fast p section at −40 °C and
       1.95 V is 145 to 152 ps against 154 to 155 ps before, so the skew
       tolerance, which binds there, should fall.
     - medium
     - None. The skew bench keeps 90 ps there, as before, 110 ps at 100 °C
       and 1.95 V (100 before) and 150 ps at tt (125 before).
     - Row pulse_skew (listed at 90 ps).
   * - R37
     - With A_F high and both rails of B carrying the same noise, the AND
       false rail's keeper margin is 23.50 % of VDD in the fast n, slow p
       section at 100 °C and 1.95 V (23.41 % before), and 24.91 % with B_F
       high and both A rails noisy. One noisy rail gives 25.81 %.
     - medium
     - None yet. The keeper bench ramps one input of a stack; noise on both
       rails of a pair is a case it does not run.
     - Listed on signoff/pending (benches:keeper_both_rails).

It did not break the change with input edges of 1.5 ns (20 to 80 %) on both
AND inputs at tt, in ff at −40 °C and 1.95 V and in the skewed sections, nor
with a supply ramp of 100 ns that starts with both rails of every pair high:
one pulse appeared on each rail and every rail then returned to its spacer.
It did not run the stream of the spacing bench, a skew figure of its own (its
skewed decks stopped with a time step too small), preset middle nodes,
mismatch, or the buffer and XOR chains with their fingers written out.

Review of the dual-rail layouts
-------------------------------

The placement stage (row order, the rows' alignment, the gate channel with its
pads and tiers, the HVTP notches) and the negotiated router were reviewed before
the layouts of ``awp_buf_dr_8``, ``awp_and2_dr_2`` and ``awp_xor2_dr_2``
landed. A reviewer given only the statement of work and the changed design
built the three cells and its own sources with ``elbow``, ran Magic's DRC and
extraction, netgen and KLayout on them, and reordered the rows of the three
cells. Its sources and decks were not committed, except the sources that the
unit tests now build (``tests/cases/symbolic``). The project's figures are from
``elbow build`` in elbow16 and from the drawn checks of ``signoff run`` at the
commit that landed this table, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 25 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R38
     - Nothing bounds a cell's width. ``awp_xor2_dr`` at drive 4 placed in
       85 sites of elbow16, and the three dual-rail cells in 102 to 113 sites
       of elbow8, so a cell placed between two taps leaves its middle beyond
       the tap reach (Row templates, Tap placement distance).
     - high
     - ``place`` refuses a cell wider than the 63 sites that fit between two
       taps. The drive-4 cells and the elbow8 dual-rail cells are refused
       (R45).
     - Unit test ``a_cell_one_site_past_the_tap_reach_is_refused`` (inverter
       of 63 and 64 sites in elbow8).
   * - R39
     - A net whose only diffusion column is bare but which has gate uses
       (``mux_open``: M joins two pass devices and the gates of MN and MP)
       was left out of routing, and LVS found M open.
     - high
     - A column is bare only where its net has no other diffusion and no gate.
     - Unit test ``a_net_with_gate_uses_is_joined_though_its_column_is_bare``.
   * - R40
     - Two ports asked on one track (``mux_same_track``): the wave that took
       the first net to its port's track kept every node it reached, so the
       second found the track full.
     - medium
     - Only the nodes of the path are kept. In elbow8 both mux sources ask
       for A on the row beside the VGND rail, which touches the rail's li1;
       such a track is now refused as outside the template.
     - Unit tests ``two_pins_asked_on_one_track_are_both_joined`` (elbow16)
       and ``a_pin_on_the_row_beside_a_rail_fails``.
   * - R41
     - On random sources (``fuzz_150``, ``fuzz_155``, ``fuzz_1014``), li1
       stubs and the joins of one net's pieces broke li.1, li.3 and li.6 in
       Magic's DRC: fillers across a corner narrower than li.1, gaps left
       between a filler and a third piece, and pieces below the area rule.
     - high
     - One pass of corner fillers as wide as li.1, the first of four that
       keeps spacing to other nets, then edge fills until a pass adds
       nothing, then growth of small pieces; a cell fails where nothing has
       room. Magic's DRC of the three cells and the three sources is clean
       but for the lone cell's taps.
     - Unit test ``random_sources_route_into_one_piece_a_net_and_keep_the_spacing``;
       drc of ``signoff run`` on the cells.
   * - R42
     - The doc said the free order of the dual-rail cells would not route,
       and reordered rows failed: of 112 reorderings of the three cells, 50
       did not route. The free ``awp_xor2_dr`` did not route.
     - medium
     - The negotiation presses harder (four a round, eight of history) and a
       crowded cell is placed again with room, up to eight times. The free
       ``awp_and2_dr`` now builds in 52 sites against 59 ordered, and the free
       ``awp_xor2_dr`` in 61 against 59. Of the 112 reorderings, 55 route
       (``elbow build`` in elbow16 at 0e31442 over the reviewer's reordered
       sources, which are not committed). Of the others, 51 are refused as
       wider than 63 sites and 6 leave nodes shared after eight placements;
       they are listed on signoff/pending.
     - Listed on signoff/pending (retargeter:reordered_rows).
   * - R43
     - Folding the special fingers in tiers by device leaves the stack's
       middle nodes as routed nets with their li1 and contacts. On the free
       ``awp_and2_dr`` the reviewer's deck, with the stack's middle nodes at
       VGND before a token, drew D_F down by 138 mV against 84 mV on the
       ordered one.
     - medium
     - None yet. The tallest equal tiers are kept: one common tier made the
       AND and XOR wider. The charge-sharing bench is to judge it on the
       extracted cells.
     - Listed on signoff/pending (benches:charge_sharing).
   * - R44
     - A poly track strap ran over diffusion that it does not gate
       (``strap_near_diffusion``) and past the pad row of untracked gate nets
       (``strap_and_pads``), against poly.4, licon.14 and poly.2.
     - high
     - The strap is checked against the diffusion under it and against the
       pad row, and the cell fails with the track and the rule.
     - Unit test ``a_strap_too_close_to_diffusion_or_pads_is_refused``.
   * - R45
     - The dual-rail cells are dropped from elbow8, against the statement of
       work's acceptance that both template versions of every core cell pass
       DRC and LVS. Their p rows alone exceed 28.98 um.
     - high
     - None yet. A cell split at the boundary of its two rails, or drawn two
       rows high, would fit. The cells stay on signoff/pending.
     - Listed on signoff/pending (elbow8 rows of the dual-rail cells).

Records of the specification's trials
-------------------------------------

The runs below set or checked figures of the specification. Each is kept with
the run that made its figures. Trial schematics were written for one run and
are not kept.

Stack positions written with m
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One spacing (425 ps) of the spacing bench at tt, run alone on one core, took
35.5 s with the schematics written finger by finger and 19.8 s with m, and
every output rail of the two runs agreed within 1e-12 V. Over the whole sweep
(``make margins``) the figures of the spacing, skew, held, restore and slew
benches stayed as they were. Other time steps moved the pulse bench's figures
by up to 0.3 points and the keeper's noise margin by up to 0.07 % of VDD.

.. list-table:: Figures of the sweep that moved when the stacks were written with m, from ``make margins``
   :header-rows: 1

   * - figure
     - where
     - finger by finger
     - with m
   * - pulse growth
     - fast n, slow p, −40 °C, 1.60 V
     - 3.13 % a level
     - 2.95 % a level
   * - pulse settling
     - ff, −40 °C, 1.95 V
     - 12.67 %
     - 12.38 %
   * - least margin
     - worst point
     - 2.546
     - 2.534
   * - keeper noise margin
     - tt
     - 41.42 % of VDD
     - 41.49 % of VDD

At its worst point, the fast n, slow p section at 100 °C and 1.95 V, the noise
margin moved by 0.02 % of VDD. The mismatch samples changed, because each
position now draws once, with the spread of its fingers together.

netgen with the kit's set-up matched four drawn fingers of 0.36 um against one
instance of m=4 mult=4, and flagged a property error in w (1.44 against
1.08 um) against m=3 mult=3.

Model subset
~~~~~~~~~~~~

``python3 -m benches.model_subset`` ran every bench at tt and ss with the
cells' model cards and with the whole section of the kit's library, and
compared the 428 figures that the decks and post scripts print. None differed,
with the stacks written finger by finger and again with m.

Keeper and output inverter
~~~~~~~~~~~~~~~~~~~~~~~~~~

On the gate before the loop change, a keeper 0.42 um wide
(``cells/generate.py --keeper-width 0.42``) gave a noise margin of 24.95 % of
VDD on the lower stack input on the keeper bench in the fast n, slow p section
at 100 °C and 1.95 V, below the 25 % row.

On the earlier loop (first reset inverter 0.42/0.2, hvt pfets) the output
inverter's nfet was 1.92 um. At 1.28 um
(``cells/generate.py --output-n 1.28``) the spacing bench at tt found the
output between a true and a false token 0.35 ns apart at 13.1 % of VDD, and a
least spacing of 0.375 ns.

Spacing on the schematics
~~~~~~~~~~~~~~~~~~~~~~~~~

On the schematics the stream of the spacing bench keeps apart from 0.4 ns at
tt, set by the XOR chain, whose spacer reaches 13.8 % of VDD at 0.375 ns
(8.7 % on the AND chain and 8.3 % on the mixed one). In ss at 100 °C and
1.60 V, the sign-off corner, it keeps apart from 0.6 ns. In ss at −40 °C and
1.60 V it needs 0.625 ns. At 0.6 ns there the XOR chain loses the order of the
stream at two levels and the mixed chain at one, while the AND chain's spacer
stays at 5.4 %.

Reset loop trials
~~~~~~~~~~~~~~~~~

The reset loop and the AND false stack of the chosen gate were set by trials
on the project's own benches, each run at one point on trial schematics. The
gate before the trials had hvt pfets in all three reset inverters, a first
inverter of 0.42/0.2 (nfet) and a second of 0.42/0.2 (pfet), a third of
0.84 um, an output nfet of 1.92 um, and the AND false rail with A_F over a
middle node shared by B_T and B_F. Its figures are those of the sweep before
the change. The trials all have pfet_01v8 pfets of 0.84 and 1.68 um in the
first and third reset inverters, the 2.4 um output nfet and the AND false rail
as three stacks, and differ in the devices that set the width of the pulse.

.. list-table:: Least token spacing (ns) and skew tolerance (ps) of loop trials, from the spacing and skew benches
   :header-rows: 1

   * - loop
     - spacing, tt
     - spacing, ss 100 °C 1.60 V
     - spacing, ss −40 °C 1.60 V
     - spacing, sf −40 °C 1.60 V
     - skew, fs −40 °C 1.95 V
   * - gate before the trials
     - 0.425
     - 0.7
     - 0.7
     - 0.625
     - 90
   * - first nfet 0.42/0.2, second pfet 0.42/0.2 hvt
     - 0.425
     - not run
     - 0.8
     - not run
     - 100
   * - first nfet 0.42/0.2, second pfet 0.63/0.15 hvt
     - 0.375
     - 0.575
     - 0.65
     - 0.575
     - 75
   * - second pfet 0.84/0.15, first nfet 0.42/0.45
     - 0.375
     - 0.575
     - 0.6
     - 0.55
     - 75
   * - second pfet 0.84/0.15, first nfet 0.42/0.55 (chosen)
     - 0.4
     - 0.6
     - 0.625
     - 0.55
     - 90

Holding the delay in the first inverter's nfet rather than in the hvt pfet of
the second lowered the spacing at −40 °C and 1.60 V for the same 75 ps of skew,
from 0.65 to 0.6 ns in ss and from 0.575 to 0.55 ns in the fast n, slow p
section. No trial reached 0.35 ns at tt. The two that reached 0.375 ns kept
75 ps of skew in the slow n, fast p section at −40 °C and 1.95 V, and the
chosen loop keeps the 90 ps of the gate before.

Two further changes failed. A third reset inverter that raises R as soon as X
falls (a NAND of C2 and X, or a pfet from VPWR to R gated by X) ends the reset
before D is restored. D reached about 1.5 V of 1.80 V, and tokens 0.35 ns apart
merged at the second level of the XOR chain at tt (the spacing bench's XOR
chain alone, at that spacing). Data pfets of pfet_01v8_hvt, which cut the
pull-up off earlier on a rising input, were tried on the loop of the third row
with a first nfet of 0.42/0.15. They left 0.375 ns at tt with the spacer at
10.1 % of VDD at 0.35 ns, but in ss at −40 °C and 1.60 V restored D to only
1.0 V before the next token (0.7 ns), and restore rose to 174 % of evaluation
at tt.
