# ==============================================================================
# Makefile  --  build, simulate and sign off the divider
# ==============================================================================

PYTHON  ?= python3
CONFIG  := signoff/ilfd.toml
CORNER  ?= tt
CORNERS := tt slow_cold fast_hot
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test check signoff trim lockrange-injectors clean

# ------------------------------------------------------------------------------
# Build
# ------------------------------------------------------------------------------
# The divider is hand-written SPICE, so the build checks that every
# configuration reads and that the package imports.
all:
	signoff validate $(CONFIG)
	$(PYTHON) -c "import measure, sweep"

# ------------------------------------------------------------------------------
# Design runs
# ------------------------------------------------------------------------------
sim: all
	signoff sim $(CONFIG) centre --corner $(CORNER)

trim: all
	@mkdir -p runs
	for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) trim --corner $$corner || exit 1; \
	done 2>&1 | tee runs/trim.log

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
check: all
	$(PYTHON) -m pytest -q tests

signoff: all
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: check signoff

clean:
	rm -rf build
