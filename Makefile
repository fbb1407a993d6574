# ----------------------------------------------------------------------------
# Makefile   tests, sign-off and lane runs of the data slice
# ----------------------------------------------------------------------------

CORNER  ?= tt
RSCALE  ?=
CONFIG  := signoff/maulinkmargin.toml
PYTHON  ?= python3

.PHONY: check test signoff lane plots pda scan wireload2x datasheet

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

plots:
	$(PYTHON) channel/plot.py

# ============================================================================
# Not built yet
# ============================================================================

pda scan wireload2x datasheet:
	@echo "make $@: not built yet, listed in signoff/pending"; exit 1
