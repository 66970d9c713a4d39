# ------------------------------------------------------------------------------
# Makefile : stages of the co12t library flow
# ------------------------------------------------------------------------------

VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff
PYTHON3 ?= python3
CONFIG  := signoff/cotune.toml
STAGE   := tools/stage

# Cells drawn so far. The others stand in signoff/pending.
CELLS := co12t_inv_1 co12t_conb_1 co12t_tap_1 co12t_xor2_1 co12t_xnor2_1 co12t_cmp1_1

# Sign-off compares only cells with devices against the kit, so cells without
# devices are compared here.
BARE  := co12t_tap_1

# Drawn cells with inputs, whose arcs are measured beside their kit cells
ARCED := co12t_inv_1 co12t_xor2_1 co12t_xnor2_1 co12t_cmp1_1

# Cells whose sizes.toml gives size ranges
SIZED := co12t_inv_1 co12t_xor2_1 co12t_xnor2_1 co12t_cmp1_1

# Cells of the sizing loop, and its counts. COUNT is the number of candidates
# tried per cell, the default not counted, and ROUND the number per round.
LOOPED        := co12t_xor2_1 co12t_xnor2_1 co12t_cmp1_1
SIZING_SEED   := 16
SIZING_SAMPLE := 32
SIZING_COUNT  := 400
SIZING_ROUND  := 24
SMOKE_COUNT   := 4

.PHONY: library check test devicemap netlists layouts access access-doc extract original kit \
        leakage arcs comparison views signoff crosscheck pending liberty sizing block gatesim \
        routes bench-evaluate steps corners sizing-run sizing-doc sizing-smoke sizing-check \
        clean

library: extract original

check: $(VENV)/installed
	@$(STAGE) total $(MAKE) --no-print-directory test devicemap library access corners leakage \
	    arcs sizing-smoke sizing-check signoff crosscheck

# ------------------------------------------------------------------------------
# Stages
# ------------------------------------------------------------------------------

$(VENV)/installed: pyproject.toml
	$(PYTHON3) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[test]"
	touch $@

# One worker for each slot of the ngspice pool (COTUNE_JOBS, or else the
# processors), through the hook in tests/conftest.py
test: $(VENV)/installed
	@$(STAGE) test $(PYTHON) -m pytest -q -n auto

# Reruns the device map into build/devicemap and fails when a box or stop mark
# of tech/bins.toml differs from it. 'python -m cotune.devicemap' rewrites
# tech/bins.toml and doc/leakage.rst.
devicemap: $(VENV)/installed
	@$(STAGE) devicemap $(PYTHON) -m cotune.devicemap --check

netlists: $(VENV)/installed
	@$(STAGE) netlists $(PYTHON) -m cotune.netlist $(CELLS)
	@$(STAGE) static $(PYTHON) -m cotune.static --netlists build/spice $(CELLS)

layouts: $(VENV)/installed
	@$(STAGE) layouts $(PYTHON) -m cotune.layout $(CELLS)

# OpenROAD's pin access on a row of every cell, in N and in FS, into
# build/access and build/doc/access.rst. It fails when a signal pin has fewer
# than two access points on a track crossing.
access: layouts
	@$(STAGE) access $(PYTHON) -m cotune.access $(CELLS)

# Rewrites the committed table, only after a passing run
access-doc: access
	cp build/doc/access.rst doc/access.rst

extract: netlists layouts
	@$(STAGE) extract $(SIGNOFF) extract $(CONFIG) $(CELLS)
	@$(STAGE) inputs $(PYTHON) -m cotune.inputs $(CELLS)
	@$(STAGE) static $(PYTHON) -m cotune.static $(CELLS)
	@$(STAGE) antenna $(PYTHON) -m cotune.antenna $(CELLS)

original: layouts
	@$(STAGE) original $(PYTHON) -m cotune.original $(BARE)

# Kit cells that the central cells are compared with, cut from the kit's GDS
kit: $(VENV)/installed
	@$(STAGE) kit $(PYTHON) -m cotune.kitcells
	@$(STAGE) kitextract $(SIGNOFF) extract signoff/kit.toml

leakage: extract kit
	@$(STAGE) leakage $(PYTHON) -m cotune.leakage --kit $(CELLS)

# The comparison gates co12t_inv_1 on leakage and delay, so it follows both.
# The evaluator then rebuilds co12t_inv_1 in a folder of its own and must
# give the same figures.
arcs: leakage
	@$(STAGE) arcs $(PYTHON) -m cotune.arcs --kit $(ARCED)
	@$(STAGE) second $(PYTHON) -m cotune.arcs --check
	@$(STAGE) compare $(PYTHON) -m cotune.compare --output build/doc/comparison.rst
	@$(STAGE) reproduce $(PYTHON) -m cotune.evaluate co12t_inv_1 \
	    --folder build/evaluate/co12t_inv_1 --reproduce

# The all-low corner of each sized cell's ranges and the largest sizing that
# draws toward the all-high one, through signoff drc and lvs in build/corners
corners: $(VENV)/installed
	@$(STAGE) corners $(PYTHON) -m cotune.corners $(SIZED)

# The sizing loop writes cells/CELL/sizing.csv and sizes.toml, then
# doc/sizing.rst. It follows the arcs stage, whose kit figures the document
# gives as ratios.
sizing: sizing-run
	@$(MAKE) --no-print-directory sizing-doc

sizing-run: arcs
	@$(STAGE) sizing $(PYTHON) -m cotune.sizing $(LOOPED) --seed $(SIZING_SEED) \
	    --sample $(SIZING_SAMPLE) --count $(SIZING_COUNT) --round $(SIZING_ROUND)

sizing-doc:
	@$(STAGE) sizing-doc $(PYTHON) -m cotune.sizingdoc $(LOOPED)

# Four candidates of co12t_xor2_1 and no rounds, into build/sizing-smoke
sizing-smoke: $(VENV)/installed
	@$(STAGE) sizing-smoke $(PYTHON) -m cotune.sizing co12t_xor2_1 --seed $(SIZING_SEED) \
	    --sample $(SMOKE_COUNT) --count $(SMOKE_COUNT) --round 0 \
	    --folder build/sizing-smoke/work --records build/sizing-smoke

# The committed sizings of the ordinary flow against their sizing.csv and
# against their defaults, rebuilt in build/sizing-check
sizing-check: arcs
	@$(STAGE) sizing-check $(PYTHON) -m cotune.sizingcheck $(LOOPED)

# Nine candidates of co12t_xor2_1 on the pool, printed and not gated
bench-evaluate: $(VENV)/installed
	@$(STAGE) bench-evaluate $(PYTHON) -m cotune.evaluate --bench

# Worst arcs of co12t_xor2_1 and co12t_cmp1_1 at maximum steps of 0.5 to 5 ps
# against 0.1 ps. It fails when the bench's step is not the largest that holds.
steps: extract
	@$(STAGE) steps $(PYTHON) -m cotune.steps

# Rewrites the committed comparison from the last leakage and arc runs
comparison:
	@$(STAGE) compare $(PYTHON) -m cotune.compare

views: layouts
	cp build/lef/*.lef lef/

signoff: pending
	@$(STAGE) signoff $(SIGNOFF) run $(CONFIG)
	@$(STAGE) stale $(PYTHON) -m cotune.pending

# Bench rows of the last sign-off run against second simulations
crosscheck: $(VENV)/installed
	@$(STAGE) crosscheck $(PYTHON) -m cotune.crosscheck

pending:
	@echo "signoff/pending:"
	@grep -vE '^\s*(#|$$)' signoff/pending | sed 's/^/    /'

# ------------------------------------------------------------------------------
# Route probe
# ------------------------------------------------------------------------------

# PDKMaster and c4m-flexcell are needed only here, so they stay out of CI.
$(VENV)/routes: $(VENV)/installed pyproject.toml
	$(VENV)/bin/pip install -q --disable-pip-version-check -e ".[routes]"
	touch $@

routes: $(VENV)/routes
	@$(STAGE) routes $(PYTHON) -m cotune.routes --signoff $(SIGNOFF)

# ------------------------------------------------------------------------------
# Stages not built yet
# ------------------------------------------------------------------------------

liberty block gatesim:
	@echo "make $@: this stage is not built yet (see signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
