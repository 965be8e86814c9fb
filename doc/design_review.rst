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
     - Not built yet: the held bench and ``make margins``
       (``benches:held``, ``benches:margins``).
   * - R2
     - A chain of six gates with a 300 ps input pulse and a 0.15 um precharge:
       at ss the pulse shrinks stage by stage and dies. A bench of one gate
       into one receiver cannot show it.
     - high
     - The pulse bench is a chain as deep as the parity block's longest path,
       with skewed input arrivals and two tokens at the least spacing, and
       limits on D_T at every level and on the last pulse width.
     - Not built yet: the pulse bench (``benches:pulse``).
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
     - Not built yet: the unit test of keeper current against L and the
       keeper bench (``benches:keeper``).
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
     - Not built yet: the pulse and crowbar benches with two tokens
       (``benches:pulse``, ``benches:crowbar``).
   * - R9
     - The keeper noise margin is 1.23 V at ss and 100 °C but 0.67 V in the
       fast-n slow-p section at 100 °C, which the kit labels sf.
     - medium
     - The keeper bench runs at the fast-n section and 100 °C, and sections
       are named by measured current.
     - Not built yet: the keeper rows of ``make margins``
       (``benches:margins``).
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
