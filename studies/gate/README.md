# Gate study

This study compares candidate circuits for the dynamic stage of the dual-rail
cells (awp_buf_dr_8, awp_and2_dr_2, awp_xor2_dr_2) on elbow8 schematics. The
candidates share the stage of `cells/generate.py` and differ in the pull-up
that the reset node R switches on.

| candidate | pull-up of D | source |
|---|---|---|
| ratioed | one pfet_01v8 gated by R (0.42/0.25, buffer 0.84/0.15), weaker than a held stack | `cells/*.cdl` at 89573e2 |
| larger_stack | the ratioed gate with 6 fingers at each stack position (buffer 12) and a precharge of 0.42/0.15 (buffer 1.44/0.15) | `generate.py` |
| a_rails | reset pfet next to D in series with pfets gated by A_T and A_F, so D is restored only once A returns to its spacer | `generate.py` |
| chosen | reset pfet next to D in series with the full pull-up dual of the stack, on every rail: the schematics in `cells/*.cdl` when the run reaches them | `cells/generate.py` |

a_rails takes its stack, keeper, output, reset loop and pull-up widths from
`cells/generate.py`. The study also writes the full dual with its own generator
and stops unless the chosen schematics hold the same devices on the same nets,
so the chosen row is that circuit and it is not run twice. In the dual, the series groups with the
shorter branches are placed next to the reset pfet, so the AND false rail
holds (A_T ‖ B_F) next to the reset pfet and (A_F ‖ (B_T in series with B_F))
next to VPWR.

## Figures

Each candidate runs the margin benches of the project (`pulse`, `spacing`,
`skew`, `restore`, `held`, `keeper`, from `build/benches/elbow8`) at tt, 25 °C,
1.80 V and in four sections that bind these figures: ss 100 °C 1.60 V, fs
−40 °C 1.95 V, sf −40 °C 1.60 V and sf 100 °C 1.95 V (kit labels). Two decks of
this study run at tt only.

| figure | source | worst of the sections |
|---|---|---|
| pulse growth (% a level) | pulse.growth_pct, "lost" where a one-cell chain loses its token | farthest from zero |
| restore − evaluate (ps) | restore.excess_ps, the worst fall order | greatest |
| skew tolerance (ps) | skew.skew_ps, a bound at either end of its grid | least |
| least token spacing (ns) | spacing bench, the stream of five tokens on its four chains, "> 1" where no spacing of its grid keeps them apart | greatest |
| held current (uA), held node (% of VDD) | held.current_ua, held.d_pct | greatest |
| crowbar share (%) | spacing bench at its stated spacing | greatest |
| keeper noise margin (% of VDD) | keeper.margin_pct | least |
| evaluate delay at 8 fF (ps) | `evaluate.sp`, the slowest code and arrival order of each cell | tt only |
| input capacitance (fF) | `capacitance.sp`, charge into the rail over a 100 ps ramp to VDD, the other inputs at their spacer, over VDD | tt only |
| total gate width (um) | sum of W over the devices of each cell | |

Note that the evaluate deck drives the inputs with ideal 20 ps ramps, so a
candidate's input capacitance does not slow its own evaluation there.

## Findings

The figures below are those of `table.rst`, from
`python3 -m studies.gate.compare --work build/gate-study --jobs 3`. Both
unconditioned gates (ratioed and larger_stack) carry the difference of restore
and evaluation into every level, 15.0 and 12.7 % a level at tt. The stream of
the spacing bench therefore keeps apart only from 0.9 and 0.8 ns at tt, and
they draw 155 and 264 uA while an input is held. The two conditioned gates
regenerate. The full dual restores 51 ps slower than it evaluates at tt,
against 102 ps for a_rails, and keeps the stream apart from 0.4 ns against
0.475 ns at tt, and from 0.6 ns against 0.8 ns in the worst of the four
sections. Its input capacitance is 3.3 to 7.9 times that of the ratioed gate
rail by rail, and its gate width 1.9 to 3.2 times.

Two further circuits were measured on the project's benches and left out of
the table. Neither is a candidate of the study.

- The AND false rail's pull-up reduced to A_F in series with B_F restores from
  A_F alone, so at tt a false token grew by some 20 ps a level along an AND
  chain.
- The full dual with the reset pfet at VPWR holds a held node low, but restores
  a node by charge sharing as soon as the inputs fall, so the XOR chain lost
  its token (Design review, R28 to R30).

## Running

    python3 -m studies.gate.compare --jobs 3
    python3 -m studies.gate.compare --jobs 2 --section 'ss 100 1.60'

The second form runs tt and the named sections in place of the four, and the
table's caption names them. The command writes every candidate's schematics
and runs into its work folder (`--work`, by default `build/gate-study`), then
`table.rst` and `figures.csv` in this folder. Both files name the work folder
relative to the project, or as WORK where it lies outside, so that they read
the same on every machine. Every ngspice run uses one
thread, and `--jobs` bounds the runs at once. A run that fails, a missing
waveform or a failed measure stops the command without writing the table. The
one exception is a failed measure of the keeper bench at a code where the
candidate cannot precharge D (a_rails with A held high, because the bench holds
its inputs from the start and precharges with R alone). That section's noise
margin is then written as not measured, with the codes, and the worst is taken
over the other sections.
`python3 -m studies.gate.generate --out DIR` writes the generated candidates
alone, and `python3 -m pytest -q studies/gate/tests` runs the tests.
