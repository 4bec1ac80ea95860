# duty-drift

Liberty models of I/O pad macros as their PMOS devices age by NBTI, from the project's own
ngspice runs on the kits' transistor netlists: one Liberty file per pad, kit and age point,
merged per kit and age point, and a short report of how far the models sit from the kits' own
tables. Built so far: ihp-sg13g2's `sg13g2_IOPadOut4mA` (c2p -> pad), `sg13g2_IOPadIn`
(pad -> p2c), and the three-state `sg13g2_IOPadTriOut16mA` and bidirectional
`sg13g2_IOPadInOut30mA` (c2p -> pad, c2p_en -> pad three_state_enable and three_state_disable,
and on the latter pad -> p2c), at four corners: `ref` (the kit's tt corner, 25 C, fresh),
`fresh` (400 K, no stress), `t1e5` and `eol` (400 K after 1e5 s and 3e8 s of stress at the pin
probabilities of `agepoints/default.toml`). `ref` and `fresh` are simulated; the tables of
`t1e5` and `eol` come from the surrogate (architecture section 9): sampled ngspice sessions a
shift vector over the pad's PMOS groups, the NBTI paper's delay form with terms in picoseconds
fitted by least squares and a scikit-learn regressor on its residual, judged by a held-out gate
in CI (`reports/surrogate-ihp-sg13g2.md`);
and sky130's `sky130_fd_io__top_gpiov2` in its DM=110 drive mode (OUT -> PAD and PAD -> IN) at
the kit's corner, `ref`, one make target and one fragment an arc; both arcs miss the kit-median
gate against the kit's tables of that mode and stand out of the written library, each on a
pending row with its figures (`reports/sky130-gpiov2.md`).
For all five pads of both kits, sky130's `sky130_fd_io__top_gpiov2` in its DM=110 drive mode
included, the duty cycle and end-of-life threshold shift of every PMOS instance stand in
`reports/duty/<kit>/<cell>.csv` (`make duty`), each from an ngspice operating point a legal
pattern, cross-checked against the switch-level logic of the pad's control network.
A three_state_disable arc is the driver's release: from the enable's input threshold to the
driver's current (the pad pin's less C_pad dv/dt) at 10% of its value before the edge
(`decks/three_state.sp` states the definition and its reasons); an arc whose table misses the
kit-median gate is left out of the written library and listed. The transient's max step of
each arc class comes from a recorded study of each kit (`python -m duty_drift.stepstudy`, the
step-study reports in `reports/`): of the counts that keep every value within a tenth of
signoff's bound of a step four times finer and every kit median within 0.1 point, the one that
costs the least ngspice time. What is not built yet stands in `signoff/pending`, a row each.

## Two commands

On a machine of this project's kind (ngspice, OpenSTA's `sta`, `signoff` and the kits under
`$PDK_ROOT`):

    make          # the main job: characterise every pad at every corner, duty tables, merge, kit-median gate
    make test     # the tests: netlists, merge, kit-median and held-out gates, pytest (CI runs this)

Both make a venv in `.venv` with the packages of `pyproject.toml` on first use. Every ngspice
of the project runs with the jemalloc allocator preloaded (`LD_PRELOAD`, Debian's package
libjemalloc2, which `.ci/run` installs): it gives the same values bit for bit in less time
(`reports/cost.md`, section Allocator). A missing library is an error that names it; no run
falls back to the default allocator. signoff hands its environment to the ngspice runs it
makes, so `make signoff` and `make signoff-full` give it `LD_PRELOAD` too: in two runs of `make
signoff` on 2026-12-21, one with it and one without, signoff's 171 arcs items came out the same,
every ngspice figure equal.

`make` runs its targets side by side on JOBS job slots, by default the machine's count of cores
(`nproc`); `make JOBS=4` sets the count (make's own `-j4` is taken as it stands). Every ngspice
runs on one thread and holds one slot. A target runs its first ngspice session on its own slot
and each further session side by side on a slot that it takes from make's jobserver while one
is free, giving it back when the session ends: an ihp-sg13g2 target runs up to WORKERS sessions
(default 8: each refinement pass of an arc is cut into 8 shares, and a pad's sample sessions
are one a shift vector), a gpiov2 target up to SKY_WORKERS (default 2). So a long target takes
the slots that finished targets leave, and a run never holds more ngspice than slots. This
needs GNU make 4.4 or later, whose jobserver is a named pipe; under an older make each target
runs one session at a time. make starts the longest chains first (sg13g2_IOPadInOut30mA's
fresh fragment, its samples and its aged fragments). `make ihp-sg13g2` and `make sky130` make
one kit's fragments. make keeps every file that it makes: a pad's samples, made between its
fresh and aged fragments, are committed data.

While `characterise` runs, it prints its progress on standard error, one refinement pass of one
arc at a time: the grid points done of the pass's total and the ngspice CPU seconds of the
arc's finished passes, with the wall seconds of the running pass (ngspice's CPU time is read
when its session ends); a bar on a terminal, a plain line a point in a log. `duty-drift sample`
prints a line as each session ends, with the vectors and grid points done of the plan's totals
and the ngspice CPU seconds of the sessions ended, and each session prints its points as a pass
does.
`make signoff` runs the project's sign-off, `signoff run signoff/sg13g2_pads.toml`; `.ci/run`
runs `make test`, then `make signoff`, and prints signoff's last line and the pending list.
`make signoff-full` runs sky130's sign-off, `signoff run signoff/sky130_pads.toml`, which CI
does not run (too slow for it, design review R8; `signoff/pending` gives the measured time).

The gpiov2's arcs are one make target each, `liberty/sky130/ref/<cell>/<arc>.lib`
(`duty-drift characterise ... --arc OUT-PAD --workers N`): the points of each refinement pass
are shared among SKY_WORKERS ngspice sessions (default 2, a count; `make SKY_WORKERS=4`), each
in its own run folder, and `make merge` joins a cell's arc fragments into one cell. A part's
fragment declares the pins of its arc and every pin of the pad that a written function,
three_state or when names (PAD -> IN declares OUT and OE_N, which PAD's function and
three_state name), so that OpenSTA reads each fragment alone; the writer refuses a record that
lacks such a pin. Every characterisation session goes through the ngspice run cache
(`build/cache`): its key is the deck, every file it names, the start-up file, ngspice's
version and the code that measures the waveforms, and a hit returns the stored measurements
without running ngspice. No run id or time stamp goes into a deck or a file that a deck names
(the corner's netlist says its age_point_hash, not its run), so one circuit has one key under
every run; the run id stands in the characterisation record and the fragment. A session
sets PMOS shifts by `alter` of their sources with no reset when it is given shift vectors
(`characterise.sweep`), and prints ngspice's transient seconds after each transient;
`python -m duty_drift.cost RECORD...` writes `reports/cost.md` from the characterisation
records. `duty-drift fragment --record FILE` writes a record's fragment again with the present
writer (no simulation; the pins' logic from the pad file).

The aged ihp-sg13g2 corners come from the surrogate. `duty-drift sample --kit K --cell C
--workers N` runs a pad's sampling plan (counts and seeds in `kits/ihp-sg13g2.toml`,
`[surrogate]`) on the grid of its fresh fragment and writes `surrogate/<kit>/<cell>.json`, the
samples that CI's held-out gate and every aged fragment are made from; `duty-drift characterise
--corner t1e5 --cell C --surrogate` writes an aged corner's fragment with the fit's tables and
pin capacitances simulated on that corner's netlist. `make heldout` is the held-out gate
(`python -m duty_drift.surrogate gate`); `python -m duty_drift.surrogate_report` writes the
surrogate's report with its derates per pad, rise and fall apart.

Regression draws are points that the tests judge with the gate's bound but that are no part of
the gate, because they were judged or used before the fit's form was chosen: the gate's former
draws, review draws and the region of a former miss. The kit file lists them
(`[[surrogate.regression]]`, each with its reason) and `duty-drift sample --kit K --cell C
--regression` (`make regression`) writes their rows to `surrogate/<kit>/regression/<cell>.json`.
A draw that misses stands as a strict xfail of `tests/test_surrogate_committed.py`, named with
its ratio.

## Sign-off

The project needs the `signoff` command on PATH: it simulates the very netlists that the
characteriser writes (`build/netlists/{corner}/{cell}.sp`, with each corner's shift sources)
and judges the merged Liberty of each corner. Only a last line `SIGNOFF PASS` is signed off;
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.
`signoff/sg13g2_pads.limits.toml` is the locked specification's copy.

## What is where

| path | what |
|---|---|
| `kits/ihp-sg13g2.toml`, `kits/sky130.toml` | model sections, ngspice start-up lines, supplies, device classes, oxide thickness and NBTI constants with their sources, the models that the switch-level logic reads as resistors or as open, and the step study's max-step counts per arc class |
| `pads/<kit>/*.toml` | pins, domains, active levels (sky130's OE_N is active low), three_state and the pin each pin follows (design review R1), static control pins and open analog ports (sky130), arcs |
| `agepoints/default.toml` | pin probabilities, eta and its reference device, corners |
| `decks/*.sp` | SPICE deck templates (string.Template) |
| `duty_drift/` | the surrogate (`surrogate.py`: sampling plan, fit, held-out gate; `sampling.py`: its ngspice sessions and the aged fragments), netlist preparation, duty cycle and its switch-level cross-check, duty tables, stress model, runner and its run cache (`build/cache`), measurement, Liberty reader and writer, kit-median gate, CLI, report (`python -m duty_drift.report` writes `reports/first-cells.md` from `build/char`, the committed fragments and signoff's `report.json`), step study (`python -m duty_drift.stepstudy run` then `report`: `reports/step-study.md` and `.csv` for ihp-sg13g2, `reports/step-study-sky130.md` and `.csv` for the gpiov2), ngspice with and without jemalloc (`python -m duty_drift.allocator`: one grid point twice, the waveforms compared byte for byte), make's job slots for a target's sessions (`jobslots.py`), the main job's timing (`python -m duty_drift.mainjob --jobs N --record FILE [TARGET ...]`: make on N slots, its wall and CPU seconds and the ngspice running at each sample) |
| `liberty/ihp-sg13g2/{ref,fresh,t1e5,eol}/*.lib`, `liberty/sky130/ref/<cell>/<arc>.lib` | committed fragments, generated by `duty-drift characterise` (their first lines say so; t1e5 and eol by `--surrogate`); sky130's a fragment an arc |
| `surrogate/ihp-sg13g2/<cell>.json`, `surrogate/ihp-sg13g2/regression/<cell>.json` | the surrogate's samples of each pad, training and held-out, and its regression draws' rows, generated by `duty-drift sample` and `duty-drift sample --regression` (their `generated` field says so) |
| `signoff/` | sign-off configurations (`sg13g2_pads.toml`, `sky130_pads.toml`), locked limits, pending list |
| `reports/` | short reports; each figure names its run. `reports/duty/` holds the duty tables and `summary.md` (ngspice CPU time of each table's operating points), generated by `make duty`; `step-study.md` and `step-study.csv` the step study of the ihp-sg13g2 pads and its chosen counts, `step-study-sky130.md` and `.csv` the gpiov2's, from its study records in `step-study-sky130/`; `kit-median-r20261219T2240Z.csv` the kit medians of the fragments made before the study, which the first-cells report compares with; `cost.md` the cost of the characterisation sessions, ngspice's time with and without jemalloc and the main job's wall time against its CPU time on five slots (`python -m duty_drift.cost`, the timings from `allocator.toml` and the make run's record `main-job.toml`); `adaptation-effect-sky130.md` the effect of sky130's one adaptation on PAD -> IN (`python -m duty_drift.adaptation_effect`); `sky130-gpiov2.md` the gpiov2's fragments, kit medians and sign-off run; `surrogate-ihp-sg13g2.md` the surrogate's runs, groups, fitted alpha, held-out histograms, derates and its eol tables against a direct eol characterisation (`python -m duty_drift.surrogate_report`) |
| `tests/` | pytest; `tests/cases/` holds the test inputs that the project writes itself (garbled Liberty, bad TOML files, synthetic waveforms, small characterisation records), each naming in its first line what it is and which test reads it; files taken from elsewhere would go to `tests/fixtures/` with their source (none yet). Kit files are read under `$PDK_ROOT`, never copied. `tests/standin_ngspice.py` stands in for ngspice and `tests/standin_dd.py` for the operating points where a test must not wait for a simulator (the progress lines, make's jobs side by side); `tests/standin_make.py` for duty-drift's commands where make runs on a copy of the tree (every committed file kept) |
| `DESIGN-REVIEW.md` | the project's review table |

Run folders go to `build/run/<kit>/<cell>/<corner>/<target>/<deck>/` and the fresh netlists of
the operating points to `build/netlists/_fresh/<corner>/<target>/<cell>.sp`, one a corner and
make target (`netlist`, `characterise`, `duty`), and for an arc's target one more folder named
by the arc (`.../characterise/OUT-PAD/...`), so that jobs side by side share no path; the
corner's netlist that signoff reads, `build/netlists/<corner>/<cell>.sp`, is written whole by
each of them. Output
files (netlists, Liberty fragments, merged libraries, duty tables, `build/char` records, the
kit-median CSV) are written under a temporary name in their folder and then renamed
(`duty_drift/atomic.py`): a reader finds the old file or the new one, never part of one. Every
ngspice run is held to one thread, and a failed run or a missing crossing is an error, never a
default.
