# elbow-grid

elbow-grid is a SKY130 library of self-resetting dual-rail dynamic cells in the
asynchronous wave-pipeline style, together with `elbow`, the C++17 tool that
draws them. Each cell is written once as a symbolic source (`cells/*.sym`) and
a schematic (`cells/*.cdl`); `cells/generate.py` writes the schematics of the
dual-rail cells. `elbow` folds, places and wires the source into Magic layout
for two row templates: elbow8, 2.72 um high, which abuts `sky130_fd_sc_hd`, and
elbow16, the 16-track 5.44 um template. Magic writes the GDS and the LEF
abstracts. The dual-rail cells are built in elbow16 only: in elbow8 they are
wider than the tap reach.

## Set-up

    make          # builds elbow, the views, the Liberty and Verilog of both templates, then runs sign-off
    make test     # unit tests, then the views, Liberty, the hand check, signoff run on both libraries
                  # and the check of the recorded margin sweep

`make update-views` copies the views just built over the committed ones in
`views/`, and `make area` writes the table of their areas against the kit's
cells (`doc/area.rst`). `make bench-tool` times `elbow` over every source of
each template,
`make bench-char` counts the transients of one cell at one corner, and
`make bench-router` routes every router case with `elbow route` and checks
each tree with networkx.
`make margins` runs the margin benches over the model sections, temperatures
and supplies that are not sign-off corners and writes the tables of
`doc/spec.rst`; it is not part of CI. With eight ngspice runs at once it took
64 min (3868 s) on the development machine, where an OpenROAD run shared two
cores for seven minutes; before the stacks were written with m it took 2 h 44
min, with the gate study on the cores for the first 68 minutes. The sweep of
the present loop took 1 h 51 min (6644 s) with `--jobs 6`, beside the gate
study's three runs and a reviewer's two on the same eight cores. It waited
about 20 minutes on its last run, the spacing bench in ff at −40 °C and
1.95 V, whose grid goes down to 250 ps, before the mismatch samples began. `python3 -m studies.gate.compare`
measures the candidate gates of `studies/gate/README.md` on their schematics
in `build/gate-study` and writes the comparison table that `doc/spec.rst`
includes; it is not part of CI either. `python3 -m benches.model_subset`
runs every bench at tt and ss with the model cards that the project's own runs
load and with the whole section of the kit's library, and compares every
figure; with `--loads` it times the loading of each deck.

## Time of CI

`.ci/run` must end within 60 minutes on two cores. At 119bbf0 a clean clone,
run with an empty HOME under `taskset -c 0,1` while other work on the 8-core
development machine was held to cores 2 to 7, took 2532 s. Of that, `signoff`'s
spec group took 579 s in elbow8 and 1678 s in elbow16. The elbow16 benches run
on the extracted dual-rail cells, whose ngspice runs took 3265 s in all against
1068 s for the schematics that elbow8 judges; the spacing bench at tt took 435 s
against 234 s. Earlier timings, taken beside a second CI run on the same
machine, are not comparable and are left out.

On the machine of a later session the same run took 3910 s at 3088460, past
the limit, and 3452 s at 33273d5 and 3374 s at 71ed347, which changed no deck
(`signoff/pending`, ci:time). The spec group took 1081, 999 and 865 s in elbow8
and 2364, 2076 and 2142 s in elbow16. The elbow8 benches and schematics are
unchanged since 119bbf0, so most of the difference from that run is the
machine's speed. On that machine two busy processes pinned to cores 0 and 1
each ran about as fast as one alone.

The run at 119bbf0 left about 1070 s. What the open issues add, by estimate
from it:

- The parity block's flows, on the elbow16 platform and on sky130hd.
  OpenROAD-flow-scripts ran its own gcd design on sky130hd in 430 s on two
  cores, 334 s of it in global and detailed routing; parity16 has fewer than
  40 instances and no clock, so its two flows should take less than 860 s. The
  transistor-level run of the routed block, seventeen streams through a tree of
  about thirty gates at tt, should cost about as much as the elbow16 spacing
  bench at tt (435 s).
- Six more cells. buf_8, tiehilo and the fill cells are static: Liberty at the
  cost of inv_4 (49 transients in 16.8 s for one corner, `make bench-char`)
  and seconds for the drawn checks. The drive-4 gates join the chains of the
  same benches, which grow by about a quarter, some 420 s of the elbow16 spec
  group.
- Liberty of the dual-rail cells, which `signoff`'s arcs group then
  re-simulates. Counted as inv_4 is, with 49 points an arc, the sixteen arcs
  of the three cells (two of the buffer, six of the AND, eight of the XOR) are
  784 transients a corner and template, sixteen times inv_4's, at least
  4.5 minutes on one core at inv_4's rate, and about three times that on the
  extracted cells if they slow as the benches do.

Together these would take CI past 60 minutes on two cores. Levers measured so
far, none of which drops a check: the stacks written with m (Specification)
halved the spec group's runs; the pulse bench's skewed chain and its
single gates under short pulses force small time steps on its six chains too
(at tt on one core, with the stacks written finger by finger, the deck took
204 s, its chains alone 42 s, the skewed chain alone 6 s and the single gates
alone 14 s), so they would be cheaper as benches of their own, although its
least margin, which compares the chains' narrowest pulse with a single gate's
least pulse, would then need a row over two benches; and the spacing bench's
grid, walked every 100 ps down to the first failure and every 25 ps above it,
would run 11 rather than 16 spacings at tt. Each of these changes a deck, and
so needs a new sweep.

## Tools and packages

The project needs `signoff`, the sign-off command installed on the machine. It
judges every view against the kit and the specification, and it is configured
in `signoff/elbow8.toml` and `signoff/elbow16.toml`. Only a run whose last line
is SIGNOFF PASS is signed off. Items not met yet are listed, with their
reasons, in `signoff/pending`, and CI prints that list.

Other tools used as installed on the machine: Magic (layout, GDS and LEF),
ngspice 45 (characterisation), OpenSTA and Yosys (read back the Liberty in a
test) and the sky130A PDK under `$PDK_ROOT`. Debian packages, installed by
`.ci/run`: g++-12, cmake, make and libboost-dev (Boost.Polygon, and Boost.Test
in its header-only form). PyPI packages, installed by `.ci/run` for Python 3.11:
pytest, NumPy and networkx (the router's test compares against it). Every package that the statement of work names is served on this
machine, so none is replaced.

## Layout of the repository

| path | contents |
|---|---|
| src/ | `elbow`, one folder a stage |
| cells/ | symbolic sources, schematics and the logic of each function (library.toml) |
| char/ | characteriser, Liberty and Verilog writers, their tests |
| benches/ | margin benches (ngspice decks), their post scripts, the margin sweep, their tests |
| views/elbow8, views/elbow16 | generated views, each saying so in its first line |
| signoff/ | sign-off configurations, locked limits, the pending list |
| tests/ | unit tests, cases the project writes, fixtures from elsewhere, faults |
| doc/ | reference manual: templates, symbolic format, characterisation, specification, design review |
