# duty-drift. `make` runs the main job: characterise every pad at every corner (one target a
# kit, pad and corner, each ending in a committed Liberty fragment; the aged corners from the
# surrogate's committed samples), merge, and the kit-median gate. `make test` runs the tests and
# the checks that CI runs (the held-out gate among them), on the committed fragments and samples.
#
# Targets run side by side on JOBS job slots, by default the machine's count of cores (nproc);
# set a count with `make JOBS=N` (make's own -jN is taken as it stands). Every ngspice runs on
# one thread (spice.py: num_threads=1, OMP_NUM_THREADS=1) and holds one slot: a target runs its
# first session on its own slot and each further one side by side on a slot that it takes from
# make's jobserver while one is free (duty_drift/jobslots.py, GNU make 4.4's named pipe), so
# that a long target uses the slots that finished targets leave. Jobs share no path: run
# folders and intermediate netlists are named by corner and target, and output files are
# written whole under a temporary name, then renamed (duty_drift/atomic.py). The sub-makes of
# `all` join the top make's job slots.
ifeq ($(MAKELEVEL),0)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
JOBS ?= $(shell nproc)
MAKEFLAGS += -j$(JOBS)
endif
endif
VENV   ?= .venv
PYTHON  = $(VENV)/bin/python
DD      = $(PYTHON) -m duty_drift.cli
KIT     = ihp-sg13g2
CELLS   = sg13g2_IOPadOut4mA sg13g2_IOPadIn sg13g2_IOPadTriOut16mA sg13g2_IOPadInOut30mA
# ref and fresh (400 K) are simulated; t1e5 and eol take their tables from the surrogate's fit
# of the pad's samples (surrogate/<kit>/<cell>.json) on its fresh fragment
SIM_CORNERS = ref fresh
FIT_CORNERS = t1e5 eol
CORNERS = $(SIM_CORNERS) $(FIT_CORNERS)
SOURCES = $(wildcard duty_drift/*.py decks/*.sp kits/$(KIT).toml pads/$(KIT)/*.toml) agepoints/default.toml
FRAGMENTS = $(foreach c,$(CORNERS),$(foreach x,$(CELLS),liberty/$(KIT)/$(c)/$(x).lib))
SAMPLES   = $(foreach x,$(CELLS),surrogate/$(KIT)/$(x).json)
REGRESSION = $(foreach x,$(CELLS),surrogate/$(KIT)/regression/$(x).json)
# The most ngspice sessions side by side a target of ihp-sg13g2 (each pass of an arc cut into as
# many shares, and a pad's sample sessions), within make's job slots
WORKERS ?= 8
# Longest first: make starts targets in this order (each aged fragment starts its pad's fresh
# one, through its samples), so that the long chains do not start last
COST_ORDER = sg13g2_IOPadInOut30mA sg13g2_IOPadTriOut16mA sg13g2_IOPadOut4mA sg13g2_IOPadIn
ORDERED = $(foreach x,$(COST_ORDER),$(foreach c,eol t1e5 ref,liberty/$(KIT)/$(c)/$(x).lib))
NETLISTS  = $(foreach c,$(CORNERS),$(foreach x,$(CELLS),build/netlists/$(c)/$(x).sp))
KIT_LIB   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_io/lib/sg13g2_io_typ_1p2V_3p3V_25C.lib
# Duty tables of all five pads, both kits: reports/duty/<kit>/<cell>.csv
SKY_KIT   = sky130
SKY_CELLS = sky130_fd_io__top_gpiov2
# sky130: one target a (pad, arc, corner), each ending in a part fragment
# liberty/sky130/<corner>/<cell>/<arc>.lib; each pass is cut into SKY_WORKERS sessions.
SKY_CORNERS = ref
SKY_ARCS    = OUT-PAD PAD-IN
SKY_WORKERS ?= 2
SKY_SOURCES = $(wildcard duty_drift/*.py decks/*.sp kits/$(SKY_KIT).toml pads/$(SKY_KIT)/*.toml) agepoints/default.toml
SKY_FRAGMENTS = $(foreach c,$(SKY_CORNERS),$(foreach x,$(SKY_CELLS),$(foreach a,$(SKY_ARCS),liberty/$(SKY_KIT)/$(c)/$(x)/$(a).lib)))
SKY_KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_io/lib/sky130_fd_io__top_gpiov2_tt_tt_025C_1v80_3v30.lib
SKY_NETLISTS = $(foreach c,$(SKY_CORNERS),$(foreach x,$(SKY_CELLS),build/netlists/$(c)/$(x).sp))
DUTY_SOURCES = $(wildcard duty_drift/*.py decks/*.sp kits/*.toml pads/*/*.toml) agepoints/default.toml
DUTY_TABLES  = $(foreach x,$(CELLS),reports/duty/$(KIT)/$(x).csv) \
               $(foreach x,$(SKY_CELLS),reports/duty/$(SKY_KIT)/$(x).csv)

.PHONY: all characterise $(KIT) $(SKY_KIT) samples netlists duty merge kit-median heldout \
  regression test signoff signoff-full clean
# Keep every file that a chain of pattern rules makes (the samples between a fresh and an aged
# fragment are committed data): no target is intermediate, so make deletes none when it ends.
.NOTINTERMEDIATE:
# Two sub-makes one after the other: every fragment and duty table first (side by side), then
# merge and the kit-median gate, which reads the merged library (kit-median depends on merge).
all:
	$(MAKE) characterise duty
	$(MAKE) merge kit-median

# The project's Python and the packages it imports (pyproject.toml), in a venv of its own.
$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

# One target a (kit, pad, corner), remade when a source or the age point changes; sky130 one
# a (pad, arc, corner). `make ihp-sg13g2` and `make sky130` make one kit's.
characterise: $(SKY_KIT) $(KIT)
$(KIT): $(ORDERED) $(FRAGMENTS)
$(SKY_KIT): $(SKY_FRAGMENTS)
liberty/$(KIT)/%.lib: $(SOURCES) | $(PYTHON)
	$(DD) characterise --kit $(KIT) --corner $(word 1,$(subst /, ,$*)) --cell $(word 2,$(subst /, ,$*)) \
	  --workers $(WORKERS)
# The surrogate's samples of a pad (its sampling plan in kits/$(KIT).toml [surrogate]), on the
# grid of its fresh fragment; then each aged corner's fragment from the fit
samples: $(SAMPLES)
surrogate/$(KIT)/%.json: liberty/$(KIT)/fresh/%.lib $(SOURCES) | $(PYTHON)
	$(DD) sample --kit $(KIT) --cell $* --workers $(WORKERS)
# The regression draws of a pad (kits/$(KIT).toml, [[surrogate.regression]]), which the tests
# judge with the held-out gate's bound; no part of the gate
regression: $(REGRESSION)
surrogate/$(KIT)/regression/%.json: liberty/$(KIT)/fresh/%.lib $(SOURCES) | $(PYTHON)
	$(DD) sample --kit $(KIT) --cell $* --regression --workers $(WORKERS)
liberty/$(KIT)/t1e5/%.lib: surrogate/$(KIT)/%.json liberty/$(KIT)/fresh/%.lib $(SOURCES) | $(PYTHON)
	$(DD) characterise --kit $(KIT) --corner t1e5 --cell $* --surrogate
liberty/$(KIT)/eol/%.lib: surrogate/$(KIT)/%.json liberty/$(KIT)/fresh/%.lib $(SOURCES) | $(PYTHON)
	$(DD) characterise --kit $(KIT) --corner eol --cell $* --surrogate
liberty/$(SKY_KIT)/%.lib: $(SKY_SOURCES) | $(PYTHON)
	$(DD) characterise --kit $(SKY_KIT) --corner $(word 1,$(subst /, ,$*)) --cell $(word 2,$(subst /, ,$*)) \
	  --arc $(word 3,$(subst /, ,$*)) --workers $(SKY_WORKERS)

netlists: $(NETLISTS)
build/netlists/%.sp: $(SOURCES) | $(PYTHON)
	$(DD) netlist --kit $(KIT) --corner $(word 1,$(subst /, ,$*)) --cell $(word 2,$(subst /, ,$*))
$(SKY_NETLISTS): build/netlists/%.sp: $(SKY_SOURCES) | $(PYTHON)
	$(DD) netlist --kit $(SKY_KIT) --corner $(word 1,$(subst /, ,$*)) --cell $(word 2,$(subst /, ,$*))

# The duty table of each pad at the end-of-life corner, then reports/duty/summary.md. The
# operating points come from the run cache (build/cache) when their decks and inputs are unchanged.
duty: $(DUTY_TABLES)
	$(DD) duty-summary
reports/duty/%.csv: $(DUTY_SOURCES) | $(PYTHON)
	$(DD) duty --kit $(word 1,$(subst /, ,$*)) --cell $(word 2,$(subst /, ,$*))

# Merged per corner from the committed fragments; cells that signoff/pending lists as left
# out of a corner (NAME:liberty:CELL/CORNER/present) are not merged.
merge: | $(PYTHON)
	for c in $(CORNERS); do \
	  $(DD) merge --kit $(KIT) --corner $$c --name sg13g2_pads \
	    --out build/lib/$(KIT)/$$c/ihp_sg13g2_pads_$$c.lib || exit 2; done
	for c in $(SKY_CORNERS); do \
	  $(DD) merge --kit $(SKY_KIT) --corner $$c --name sky130_pads \
	    --out build/lib/$(SKY_KIT)/$$c/sky130_pads_$$c.lib \
	    --judged-out build/lib/$(SKY_KIT)/$$c/sky130_pads_$$c.judged.lib || exit 2; done

# The kit-median gate (25% per table and per arc class) of each kit's ref library; sky130's
# judges the arcs of its one drive mode against the kit's timing groups of that mode (when),
# and every arc that signoff/pending leaves out, in the library before merge left it out
# (--judged): a row stands only while its arc misses.
kit-median: merge
	mkdir -p build/report
	$(PYTHON) -m duty_drift.kitmedian --own build/lib/$(KIT)/ref/ihp_sg13g2_pads_ref.lib \
	  --kit '$(KIT_LIB)' --cells $$($(DD) included --corner ref --name sg13g2_pads $(CELLS)) \
	  --limit-pct 25 --pending signoff/pending --csv build/report/kit-median.csv
	$(PYTHON) -m duty_drift.kitmedian --own build/lib/$(SKY_KIT)/ref/sky130_pads_ref.lib \
	  --kit '$(SKY_KIT_LIB)' --cells $(SKY_CELLS) --own-arcs-only \
	  --judged build/lib/$(SKY_KIT)/ref/sky130_pads_ref.judged.lib \
	  --limit-pct 25 --pending signoff/pending --csv build/report/kit-median-sky130.csv

# The held-out gate (an accuracy gate): the fit of each pad's training samples against its
# held-out points, simulated directly and never fitted; each within 5% or 2 ps, the larger
heldout: | $(PYTHON)
	mkdir -p build/report
	$(PYTHON) -m duty_drift.surrogate gate --samples $(SAMPLES) --fresh-dir liberty/$(KIT)/fresh \
	  --limit-pct 5 --limit-ns 0.002 --csv build/report/heldout.csv

# sky130's ref netlist: the gpiov2's DC pull check (tests/test_pad_float.py) runs on it
test: netlists $(SKY_NETLISTS) kit-median heldout
	$(PYTHON) -m pytest -q

# signoff hands its environment to its ngspice runs, which then run with jemalloc preloaded as
# the project's own do
signoff: netlists merge | $(PYTHON)
	preload=$$($(PYTHON) -m duty_drift.allocator --path) && \
	  LD_PRELOAD=$$preload signoff run signoff/sg13g2_pads.toml

# sky130's sign-off, too slow for CI: run in a session, its last line, run
# and short report committed (reports/signoff-sky130.md)
signoff-full: $(SKY_NETLISTS) merge | $(PYTHON)
	preload=$$($(PYTHON) -m duty_drift.allocator --path) && \
	  LD_PRELOAD=$$preload signoff run signoff/sky130_pads.toml

clean:
	rm -rf build $(VENV)
