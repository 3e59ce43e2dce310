# Benchmark: Vmin and characterisation time

What was tried to make the Vmin search (quorumcells library specification,
§5.1) and the characterisation faster, with the figures of each run. Every
run: ngspice 45, one thread per ngspice (`OMP_NUM_THREADS=1`,
`set num_threads=1`), on the extracted netlists, on this machine (8 CPUs
shared with other jobs; its load average is given where it was read). Times
in seconds. `make benchmark` (`python -m quorumcells.char.bench`) writes the
per-cell table and the CI projection to build/benchmark/report.md; its
figures of one run are in the last section.

## Baseline against now: c2_vanberkel_1 at tt_025C_0v50

The issue's targets: each job in 0.4 of e82a5a3's time or less, timed one
after the other on one machine. The final pairs, on this machine with no
other job running (load average 0.9 to 1.0), commit b9d2d8f against e82a5a3
(worktree /work/baseline with copies of the same extracted netlists), by
the shell scripts /work/runs/lead/pair.sh and /work/runs/lead/pair_char.sh
(outside the repository), 2026-12-17 16:12 to 16:29 UTC:

| job | e82a5a3 | b9d2d8f | ratio |
|---|---:|---:|---:|
| characterisation, `python -m quorumcells.char.characterise c2_vanberkel_1 --corner tt_025C_0v50`, pair 1: wall (CPU) | 90.3 (90.5) | 33.9 (34.0) | 0.38 |
| the same, pair 2 | 80.7 (80.9) | 28.2 (28.4) | 0.35 |
| the same, pair 3 | 76.6 (76.8) | 26.9 (27.0) | 0.35 |
| Vmin, stepped + bisection, `python -m quorumcells.char.vmin c2_vanberkel_1 [--corner tt_025C_0v50]`: wall | 242.5 | 56.9 | 0.23 |

One pair of the characterisation run before these, in the same script as
the Vmin pair, gave 72.2 against 33.6 (0.47): e82a5a3's time moved between
59 and 94 s over the day, the new one between 27 and 34 s. Both Vmin runs:
0.21 V stepped and bisected, first failure at 0.20 V on "A fall, ABQ
111->011". The new characterisation: delay 174.2 ns, energy 1.889 fJ,
leakage 5.709 pW (e82a5a3: 171.96 ns, 1.877 fJ, 5.71 pW; the difference is
the input edge, now of the library's own shape, and the start state, now the
operating point), 2 ngspice processes and 55 transients (e82a5a3: 1 and 54).
Where its time goes (one run, `python /tmp/exp/prof_char.py c2_vanberkel_1
--corner tt_025C_0v50`, a wrapper timing each ngspice command): 13.4 s in
the 51 table transients, 4.6 s and 6.5 s loading the two sessions' decks
(the kit's model library alone takes about 6 s in a new ngspice), 2 s in
alter, reset and write.

What the characterisation's time went into, and was changed (measured by
the helper that rewrote the characteriser; pairs against e82a5a3 of 0.31 to
0.39 on a shared machine):
- one copy of the cell per measured edge, started in its static state from
  the operating point, the copies of one table point side by side in one
  transient, in place of a 16-step walk of the state graph at every point:
  a table transient from about 1.26 s to 0.35-0.5 s;
- `alter` of PWL sources and capacitors in place of alterparam + reset (a
  reset costs 70-107 ms); alters batched; `set filetype` once per session;
- the datasheet bench (inv_1 drivers, FO4 load) in a session of its own
  when the cell has more than 18 transistors: for c2_vanberkel_1 32.8 and
  34.8 s in two sessions against 42.1 and 39.7 s in one (an idle bench still
  costs every time step); inv_1 stays in one session.
Measured and not taken: the KLU solver (the same iterations), bypass=1
(more time points), maxord 3-6 and tstep x0.1 to x20 (no change),
`set skywaterpdk` (within noise), a window factor of 2 (window doublings),
several table points in one transient (the work grows with transistors
times time points), trapezoidal integration (15 % fewer points) and reltol
1e-4 (not taken: the tables keep gear and reltol 1e-5). A behavioural source
in place of the 17-breakpoint PWL input: 495 against 522 accepted time
points and more rejected ones, no gain (`ngspice -b bp_pwl.sp` and
`bp_b.sp`, /tmp/exp/chk, one c2_vanberkel_1 table point of four copies).

## What the Vmin time went into, and what was changed

The stepped scan runs the covering walk (17 windows for the C-element) at
each of the 160 supplies from 1.80 V down to the first failure; the
bisection ~10 more; each session loads the kit's models once (about 5 s).
Nearly all the time is the transients. Per-walk cost of c2_vanberkel_1 at
tt_025C_0v50 over 21 supplies (1.80 V to 0.20 V in 0.08 V steps), ngspice's
own CPU per walk and the samples (rows) it wrote, two runs where two are
given (`python /work/runs/h2/exp/prof2.py c2_vanberkel_1 tt_025C_0v50 ...`,
a script outside the repository, uncommitted tree of 2026-12-17, windows of
3 ms as now; each row's verdicts were the same: pass from 1.80 V to 0.28 V,
fail at 0.20 V):

| numerics of the Vmin session | largest step | CPU per walk | rows per walk |
|---|---:|---:|---:|
| gear, reltol 1e-5 (the characteriser's deck, as e82a5a3 ran Vmin) | 50 us | 1.51 | 5627 |
| gear, reltol 1e-3 | 50 us | 0.59, 0.60 | 2224 |
| gear, reltol 1e-3, output step 100 ns in place of 1 ns | 50 us | 0.60 | 2217 |
| gear, reltol 1e-3 | 200 us | 0.39, 0.51 | 1496 |
| trap, reltol 1e-3 | 200 us | 0.30 to 0.37 (4 runs) | 1120 |
| trap, reltol 1e-3 (now) | 100 us | 0.43, 0.44 | 1358 |
| trap, reltol 1e-3, bypass=1 | 100 us | 0.38, 0.39 | 1334 |
| trap, reltol 1e-3, bypass=1 | 200 us | 0.25 to 0.28 (3 runs) | 1096 |
| trap, reltol 1e-3, ideal source edge 10 ns | 200 us | 0.24, 0.27 | 1008 |
| trap, reltol 1e-3 | 500 us | 0.29, 0.32 | 989 |
| trap, reltol 1e-3 | 1 ms | 0.28, 0.30 | 955 |

After each edge of the ideal sources ngspice restarts its step at a few ps
and doubles it up to the largest step: about 25 rows per breakpoint, two
breakpoints per edge, whatever the supply. That is most of the rows at low
supplies, and why a longer largest step gains less than its ratio.

Changed (quorumcells/char/vmin.py):
- The Vmin sessions run at ngspice's own defaults, trapezoidal integration
  and reltol 1e-3, set after every reset (the deck keeps gear and 1e-5 for
  the characteriser's tables).
- Largest step 100 us (hold_s / 10) in place of 50 us. It bounds the sample
  spacing the band crossings are interpolated over; 200 us put them late
  (next section).
- A new supply by `alter` of the two supply sources and of the ideal
  sources' PWL values in place of alterparam + reset: 0.021 s against 0.063
  s of set-up per walk, the same rows (`python
  /work/runs/h2/exp/alter.py c2_vanberkel_1 tt_025C_0v50 1.8,1.0,0.5,0.21,0.20`,
  uncommitted tree of 2026-12-17). Every walk reads back its supply nodes
  and ideal sources and fails by name when they are not at the supply.

Tried and left out:
- bypass=1: the whole Vmin of c2_vanberkel_1 at tt_025C_0v50 took 58.8
  against 63.0 without it, the same Vmin (`python /work/runs/h2/cmp/opt.py
  c2_vanberkel_1 tt_025C_0v50 "<options>" <out>`, 14:13 UTC); 7 % for an
  option that is not ngspice's default.
- A 10 ns ideal source edge (about 10 % less): the walk's ideal edge belongs
  to the characteriser's deck (decks.WALK_EDGE_S).
- A largest step of 200 us or more: the interpolated settle times came out
  3 to 8 % late.
- Running the stepped scan and the bisection side by side: less wall time,
  the same CPU; on a 2-core CI the other jobs lose what this one gains.

The rule is not loosened: start 1.80 V, step 0.01 V, every point down to
the first failure, the bisection in its own session, agreement within one
step, extracted netlists, inv_1 drivers, FO4 inv_1 load, settle_s and
hold_s as the spec's numbers give them.

## §5.1 item 2: settle time from the input pin, crossings interpolated

The settle time now runs from the cell's own input pin (the inv_1 driver's
output) crossing 50 % of the supply; each step's window is the driver's
allowance (settle_s) + settle_s + hold_s, 3 ms, so that a slow driver is
not counted against the cell; a pin that does not cross in its window, or
too late for the whole hold, makes the step undecided, which fails it by
name. The driver's 50 % delay measured on c2_vanberkel_1's walk at
ss_n40C_0v50: up to 0.167 ms at 0.37 V, 0.313 ms at 0.35 V, 1.5 ms at 0.30
V (`python /work/runs/h2/exp/walktime.py`, 2 ms windows, uncommitted tree
of 2026-12-17).

Accuracy of the interpolated settle time against the largest step: the
slowest settle time of c2_vanberkel_1's walk at ss_n40C_0v50 (arc "B fall,
ABQ 011->000"), in ms (`python /work/runs/h2/exp/margin.py c2_vanberkel_1
ss_n40C_0v50 <tag> <options> <largest step> 0.39,0.38,0.37`, uncommitted
tree of 2026-12-17):

| numerics, largest step | 0.39 V | 0.38 V | 0.37 V |
|---|---:|---:|---:|
| gear, reltol 1e-5, 50 us (reference) | 0.57439 | 0.77503 | 1.04491 |
| trap, reltol 1e-3, 50 us | 0.57423 | 0.77126 | 1.04133 |
| trap, reltol 1e-3, 100 us (now) | 0.57297 | 0.77953 | 1.04776 |
| trap, reltol 1e-3, 200 us | 0.61834 | 0.80835 | 1.07687 |
| gear, reltol 1e-3, 200 us | 0.61592 | 0.84029 | 1.10809 |

## Vmin: the same under the old numerics and the new

Vmin (V) of inv_1 and c2_vanberkel_1 at the three Vmin corners: by
e82a5a3 (the old rule: settle from the ideal edge, judged at the next
sample; `make` at e82a5a3, build/cells/<cell>/vmin/), by the new rule at
the old numerics (gear, reltol 1e-5, 50 us) and by the new rule at the new
numerics (`python /work/runs/h2/cmp/run.py <cell> <corner> ref|new <out>`,
outside the repository, uncommitted tree of 2026-12-17, 13:35 to 14:00
UTC); in brackets the slowest settle time at Vmin (ms) and the first
failure:

| cell | corner | e82a5a3 | new rule, old numerics | new rule, new numerics | first failure (both) |
|---|---|---:|---:|---:|---|
| inv_1 | tt_025C_0v50 | 0.17 | 0.17 (0.2531) | 0.17 (0.2555) | 0.16 V, A rise: Y not in its low band at the hold's end |
| inv_1 | ss_n40C_0v50 | 0.36 | 0.36 (0.9329) | 0.36 (0.9364) | 0.35 V, A rise: Y in band 1.267 / 1.277 ms after the pin |
| inv_1 | ss_125C_0v50 | 0.32 | 0.32 (0.0024) | 0.32 (0.0025) | 0.31 V, A rise: Y not in its low band at the hold's end |
| c2_vanberkel_1 | tt_025C_0v50 | 0.21 | 0.21 (0.1000) | 0.21 (0.1044) | 0.20 V, A fall ABQ 111->011: Q not in its high band at the hold's end |
| c2_vanberkel_1 | ss_n40C_0v50 | 0.38 | 0.38 (0.7750) | 0.38 (0.7795) | 0.37 V, B fall ABQ 011->000: Q in band 1.045 / 1.048 ms after the pin |
| c2_vanberkel_1 | ss_125C_0v50 | 0.38 | 0.38 (0.0007) | 0.38 (0.0007) | 0.37 V, A fall ABQ 111->011: Q not in its high band at the hold's end |

Each bisection agreed with its stepped scan (0 steps apart). The §12 Vmin
cases and the new ones of §5.1 item 2 are in tests/test_char_judge.py
(61 passed, `python -m pytest -q -p no:cacheprovider tests/test_char_judge.py`,
uncommitted tree of 2026-12-17).

## `make benchmark`

`make benchmark` (`python -m quorumcells.char.bench`: inv_1 and
c2_vanberkel_1, Vmin at the three Vmin corners, the edge shape and the
characterisation at the four Liberty corners, one after the other in one
process), 2026-12-17 16:29 to 16:37 UTC, commit b9d2d8f (the code of
a2b0362), no other job on the machine. Seconds; CPU is this process and its
ngspice children:

| cell | corner | step | wall | CPU | ngspice processes | transients |
|---|---|---|---:|---:|---:|---:|
| inv_1 | tt_025C_0v50 | edge shape | 9.8 | 9.8 | 1 | 9 |
| inv_1 | ss_n40C_0v50 | edge shape | 10.2 | 10.2 | 1 | 16 |
| inv_1 | ff_125C_0v50 | edge shape | 9.8 | 9.8 | 1 | 4 |
| inv_1 | tt_025C_1v80 | edge shape | 12.7 | 12.6 | 1 | 2 |
| inv_1 | tt_025C_0v50 | Vmin | 18.8 | 18.8 | 2 | 175 |
| inv_1 | ss_n40C_0v50 | Vmin | 16.9 | 17.1 | 2 | 155 |
| inv_1 | ss_125C_0v50 | Vmin | 19.0 | 19.2 | 2 | 159 |
| inv_1 | tt_025C_0v50 | characterisation | 11.0 | 11.0 | 1 | 51 |
| inv_1 | ss_n40C_0v50 | characterisation | 11.6 | 11.7 | 1 | 51 |
| inv_1 | ff_125C_0v50 | characterisation | 12.4 | 12.4 | 1 | 51 |
| inv_1 | tt_025C_1v80 | characterisation | 14.5 | 14.6 | 1 | 51 |
| c2_vanberkel_1 | tt_025C_0v50 | Vmin | 70.9 | 71.4 | 2 | 170 |
| c2_vanberkel_1 | ss_n40C_0v50 | Vmin | 60.3 | 60.7 | 2 | 154 |
| c2_vanberkel_1 | ss_125C_0v50 | Vmin | 55.7 | 56.1 | 2 | 154 |
| c2_vanberkel_1 | tt_025C_0v50 | characterisation | 28.9 | 29.0 | 2 | 55 |
| c2_vanberkel_1 | ss_n40C_0v50 | characterisation | 24.8 | 24.9 | 2 | 55 |
| c2_vanberkel_1 | ff_125C_0v50 | characterisation | 34.6 | 34.7 | 2 | 55 |
| c2_vanberkel_1 | tt_025C_1v80 | characterisation | 40.4 | 40.5 | 2 | 55 |

Total 462.1 s wall, 464.6 s CPU, 28 ngspice processes, 1422 transients.

Projection (quorumcells/char/bench.py): per cell, the mean CPU of its Vmin
rows x 3 Vmin corners + the mean of its characterisation rows x 4 Liberty
corners, x 30 cells, + the edge shapes x 4 corners; on 2 cores between
total / 2 and that + half the longest job. Vmin and characterisation only:
layout, DRC, LVS, extraction, views, the bench, the correlation, the kit
cells and the tests are not in it.

- 30 cells like c2_vanberkel_1: 317 s per cell (Vmin 188 s of it), 159.4
  min of jobs, 79.7 to 80.3 min on 2 cores.
- 30 cells like inv_1: 105 s per cell, 53.1 min of jobs, 26.6 to 26.7 min.

The whole CI of this tree (3 cells) took 20.2 min on 2 cores (`bash .ci/run`
on a clean clone under `taskset -c 0,1`, commit 43b8139, 2026-12-17 15:51
UTC). The spec's 60 minutes for the whole CI run (§8, `ci`) are not reached
by 30 cells like c2_vanberkel_1 with these figures: Vmin, three corners of
about 60-70 s each, is the larger part; each ngspice session also spends
about 6 s loading the kit's model library.
