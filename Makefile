# ============================================================================
# Makefile  --  ilot-clock benches, tests and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/ilot_clock.toml
RECORDS := benches/records.toml
CORNER  ?= tt

.PHONY: all loop test unit signoff headroom detector pump-charge preset-check step-check band clean

# ----------------------------------------------------------------------------
# Main job: lock to PRBS7 at the typical corner
# ----------------------------------------------------------------------------
all: loop

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

band:
	signoff sim $(CONFIG) band --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

# ----------------------------------------------------------------------------
# Recorded runs of the design review
# ----------------------------------------------------------------------------
headroom:
	signoff sim $(RECORDS) pd_headroom --corner ss_cold
	signoff sim $(RECORDS) vco_headroom --corner ss_cold

detector:
	signoff sim $(RECORDS) pd_phase --corner tt

pump-charge:
	signoff sim $(RECORDS) cp_charge --corner tt

preset-check:
	LOOP_PRESET_SHIFT=0.002 signoff sim $(CONFIG) loop --corner tt --out build/signoff/preset_check

step-check:
	LOOP_MAX_STEP=2e-12 signoff sim $(CONFIG) loop --corner tt --out build/signoff/step_check

clean:
	rm -rf build
