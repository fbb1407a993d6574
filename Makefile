# ----------------------------------------------------------------------------
# Makefile   tests, sign-off and lane runs of the data slice
# ----------------------------------------------------------------------------

CORNER   ?= tt
RSCALE   ?=
CONFIG   := signoff/maulinkmargin.toml
BLOCKS   := benches/blocks/design.toml
CROSSED  := benches/blocks/crossed.toml
CROSSING ?= c1,c2,c3,c4
PYTHON   ?= python3

.PHONY: check test signoff lane lane-transient model logic cells model-case block block-profile crossed plots eye duty-held scan-span drift pda scan wireload2x datasheet

# ============================================================================
# Continuous integration
# ============================================================================

check: test signoff

test:
	$(PYTHON) -m pytest -q tests

# The verdict is the last line of signoff run; FAIL and ERROR exit non-zero.
signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending"; cat signoff/pending; \
	exit $$status

# ============================================================================
# Lane and plots
# ============================================================================

# RSCALE overrides the corner's resistor scale (review R13: ss with 40 ohm).
lane:
	signoff sim $(CONFIG) lane --corner $(CORNER) $(if $(RSCALE),--at rscale=$(RSCALE))

# The lane transient alone on given codes: trim even, odd and scan, data and
# scan interpolator, for example make lane-transient CORNER=ss CODES=19,44,32,9,9
lane-transient:
	@[ -n "$(CODES)" ] || { echo "make lane-transient: CODES is not set"; exit 1; }
	LANE_CODES=$(CODES) signoff sim $(BLOCKS) lane_transient --corner $(CORNER) \
	    --out build/signoff/lane_transient_$(CORNER)

model:
	signoff sim $(CONFIG) model --corner $(CORNER)

logic:
	$(PYTHON) benches/logic.py

# Cells, flip-flops and area of the logic on the asap7 SS RVT cells
cells:
	$(PYTHON) benches/cells.py

# The committed case of a corner, tt for the logic bench, from the model bench's run folder
model-case:
	signoff sim $(CONFIG) model --corner $(CORNER)
	$(PYTHON) tests/cases/make_model_case.py build/signoff/maulinkmargin.sim.model/spec/model/$(CORNER)/model_case.json \
	    tests/cases/model_$(CORNER).json

# Block decks while designing, for example make block BENCH=blk_div2 CORNER=ss
block:
	signoff sim $(BLOCKS) $(BENCH) --corner $(CORNER)

# The model bench's slicer searches, step responses and Vref alone, with the
# cost of each part, two ngspice runs at once
block-profile:
	MAULINK_JOBS=2 signoff sim $(BLOCKS) block_profile --corner $(CORNER)

# Block decks at the crossed corners, all four in one corner list:
# make crossed BENCH=blk_div2, or CROSSING=c2 for one. Every crossing runs,
# and the target fails if any of them did.
crossed:
	signoff sim $(CROSSED) $(BENCH) --corner $(CROSSING)

plots:
	$(PYTHON) channel/plot.py
	$(PYTHON) benches/training_plot.py tests/cases/model_tt.json doc/plots/training_trace_tt.png 30

# Eye of the last lane run at a corner, from make lane or a whole sign-off run
eye:
	$(PYTHON) benches/eye_plot.py $(or $(RUN),build/signoff/maulinkmargin.sim.lane/spec/lane/$(CORNER)) \
	    doc/plots/lane_eye_$(CORNER).png

# Receive clock path delay at both ends of the temperature range, each process,
# from the pi command bench of the block configuration. Each signoff sim
# empties its run folder, so the bench's log is kept at once, and a bench that
# did not print the path fails the table.
DRIFT_RUNS := tt_0 tt_110 ss_0 ss_110 ff_0 ff_110

# Each code held eight periods, so that the duty loop settles before its edges are read
duty-held:
	PI_HOLD_PERIODS=8 signoff sim $(BLOCKS) pi --corner $(CORNER) --out build/signoff/duty_held_$(CORNER)

# Scan DAC thresholds at codes 0, 63, 64 and 127, which no row reads
scan-span:
	SLICER_SCAN_SPAN=1 signoff sim $(CONFIG) slicer --corner $(CORNER) --at dvt=0.04 --out build/signoff/scan_span_$(CORNER)

drift:
	@mkdir -p build/drift
	@for run in $(DRIFT_RUNS); do \
	    corner=$${run%_*}; temperature=$${run#*_}; \
	    signoff sim $(BLOCKS) pi --corner $$corner --at temp=$$temperature; \
	    echo "make drift: $$run, signoff sim exit $$?"; \
	    logs=$$(find build/signoff/maulinkmargin.sim.pi -name command.log); \
	    [ $$(echo $$logs | wc -w) -eq 1 ] || { echo "make drift: $$run left no single bench log"; exit 1; }; \
	    cp $$logs build/drift/$$run.log; \
	done
	$(PYTHON) -m measure.clock_path $(DRIFT_RUNS:%=build/drift/%.log)

# ============================================================================
# Not built yet
# ============================================================================

pda scan wireload2x datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
