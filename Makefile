# ============================================================================
# Makefile  --  ilot-clock benches, tests and sign-off
# ============================================================================
PYTHON  ?= python3
CONFIG  := signoff/ilot_clock.toml
RECORDS := benches/records.toml
CORNER  ?= tt
CORNERS := tt ss_cold ss_hot ff_cold

.PHONY: all loop test unit signoff headroom detector pump-charge preset-check step-check loop-trimmed band clean crossed detector-drift \
        layout layout-plot

# ----------------------------------------------------------------------------
# Main job: lock to PRBS7 at the typical corner
# ----------------------------------------------------------------------------
all: loop

loop: layout
	signoff sim $(CONFIG) loop --corner $(CORNER)

band: layout
	signoff sim $(CONFIG) band --corner $(CORNER)

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: layout
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config; \
	done

# ----------------------------------------------------------------------------
# Drawn pump
# ----------------------------------------------------------------------------
MAGIC_RC   := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LVS_CELLS  := ilot_cp ilot_cp_amp ilot_cp_drv

# Magic exits with 0 after a script error, so the log and the outputs are
# checked.  LVS reads the schematics without their estimated wire loads,
# which the extracted netlist replaces.
layout:
	mkdir -p build/gds build/lvs build/pex
	rm -f build/gds/ilot_cp.gds build/pex/ilot_cp_fingers.spice
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/ilot_cp.tcl > build/gds/ilot_cp.log 2>&1
	@! grep -A3 "^Error" build/gds/ilot_cp.log && test -s build/gds/ilot_cp.gds
	$(PYTHON_EXE) layout/extblock.py build/gds/ilot_cp.gds
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/extract.tcl > build/gds/extract.log 2>&1
	@! grep -A3 "^Error" build/gds/extract.log && test -s build/pex/ilot_cp_fingers.spice
	$(PYTHON) layout/merge_fingers.py ilot_cp build/pex/ilot_cp_fingers.spice \
	  cells/ilot_cp.spice build/pex/ilot_cp.spice
	for cell in $(LVS_CELLS); do \
	  sed '/^cw_/d' cells/$$cell.spice > build/lvs/$$cell.spice; \
	done

layout-plot: layout
	$(PYTHON_EXE) layout/plot.py build/gds/ilot_cp.gds doc/ilot_cp_layout.png

# ----------------------------------------------------------------------------
# Recorded runs of the design review
# ----------------------------------------------------------------------------
headroom:
	signoff sim $(RECORDS) pd_headroom --corner ss_cold
	signoff sim $(RECORDS) vco_headroom --corner ss_cold

detector:
	signoff sim $(RECORDS) pd_phase --corner tt

# detector lock point at each corner and at its trim condition
detector-drift: $(addprefix detector-drift-,ss_cold ss_hot ff_cold)

detector-drift-%:
	signoff sim $(RECORDS) pd_phase --corner $* --out build/signoff/pd_phase_$*
	signoff sim $(RECORDS) pd_phase --corner $* --at temp=27 --at vdd=1.2 --out build/signoff/pd_phase_$*_trim

pump-charge: layout
	@set -e; for corner in $(CORNERS); do \
	  signoff sim $(RECORDS) cp_charge --corner $$corner --out build/signoff/pump_charge_$$corner; \
	done

# block benches at the crossed corners of benches/crossed.toml
CROSSED         := ss_cold_high ff_hot_low tt_passive_wcs tt_passive_bcs ss_passive_bcs ff_passive_wcs
CROSSED_BENCHES := pd_phase cp_match buffer_ac vco_start bias_op

crossed: $(addprefix crossed-,$(CROSSED))

crossed-%:
	@status=0; for bench in $(CROSSED_BENCHES); do \
	  signoff sim benches/crossed.toml $$bench --corner $* \
	    --out build/signoff/crossed_$*_$$bench || status=1; \
	done; exit $$status

preset-check:
	LOOP_PRESET_SHIFT=0.002 signoff sim $(CONFIG) loop --corner tt --out build/signoff/preset_check

step-check:
	LOOP_MAX_STEP=2e-12 signoff sim $(CONFIG) loop --corner tt --out build/signoff/step_check

# the locked loop at tt at the code that the trim keeps there
TRIM_CODE ?= 13
loop-trimmed:
	LOOP_BAL_CODE=$(TRIM_CODE) signoff sim $(CONFIG) loop --corner tt --out build/signoff/loop_trimmed

# ----------------------------------------------------------------------------
# Bias copies and the lock point of the detector driving the pump
# ----------------------------------------------------------------------------
.PHONY: bias lock-point lock-point-mismatch preset-hold

bias: layout
	@set -e; for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim $(RECORDS) bias_op --corner $$corner --out build/signoff/bias_op_$$corner; \
	done

lock-point: layout
	signoff sim $(RECORDS) lock_point --corner $(CORNER) --samples 0 --out build/signoff/lock_point_$(CORNER)

lock-point-mismatch: layout
	signoff sim $(RECORDS) lock_point --corner tt --samples 10 -j 2 --out build/signoff/lock_point_mismatch

# pump bias lines and filter after a supply ramp, VCTRL preset at each
# corner's lock voltage from the loop bench (make -j4 preset-hold)
PRESET_tt      := 0.541
PRESET_ss_cold := 0.597
PRESET_ss_hot  := 0.617
PRESET_ff_cold := 0.544

preset-hold: $(addprefix preset-hold-,$(CORNERS))

preset-hold-%: layout
	signoff sim $(RECORDS) preset_hold --corner $* --at vctrl=$(PRESET_$*) --out build/signoff/preset_hold_$*

# ----------------------------------------------------------------------------
# Balance trim on the model
# ----------------------------------------------------------------------------
.PHONY: trim trim-shift-check trim-sweep tester-check

trim: layout
	signoff sim $(CONFIG) trim --corner $(CORNER) --samples 0 --out build/signoff/trim_$(CORNER)

# the slip at the trim condition started 0.01 UI later
trim-shift-check: layout
	TRIM_START_SHIFT=0.01 signoff sim $(CONFIG) trim --corner tt --samples 0 --out build/signoff/trim_shift_check

# the model's slip current against the whole core's over 13 slips, at tt
tester-check: layout
	TRIM_TESTER_SLIPS=13 signoff sim $(RECORDS) tester_check --corner tt --samples 0 --out build/signoff/tester_check

# every corner with its 10 mismatch samples, 40 runs (make -j4 trim-sweep
# runs the corners side by side)
SWEEP_JOBS ?= 2

trim-sweep: $(addprefix trim-sweep-,$(CORNERS))

trim-sweep-%: layout
	signoff sim $(CONFIG) trim --corner $* --samples 10 -j $(SWEEP_JOBS) --out build/signoff/trim_sweep_$*

# ----------------------------------------------------------------------------
# Loop model
# ----------------------------------------------------------------------------
.PHONY: jitter lock-in

jitter: layout
	signoff sim $(CONFIG) jitter --corner $(CORNER) --samples 0 --out build/signoff/jitter_$(CORNER)

# cycle slipping from power-up at every corner (make -j2 lock-in runs two
# corners side by side)
lock-in: $(addprefix lock-in-,$(CORNERS))

lock-in-%: layout
	signoff sim $(RECORDS) lock_in --corner $* --samples 0 --out build/signoff/lock_in_$*

# ----------------------------------------------------------------------------
# Configuration register
# ----------------------------------------------------------------------------
.PHONY: cfg-sim cfg-flow

cfg-sim:
	signoff sim $(CONFIG) cfg_sim --out build/signoff/cfg_sim

cfg-flow:
	signoff sim $(CONFIG) cfg_flow --out build/signoff/cfg_flow

# ----------------------------------------------------------------------------
# Datasheet curves
# ----------------------------------------------------------------------------
.PHONY: tuning plots

tuning:
	signoff sim $(RECORDS) vco_tune --corner tt --at band=0,1,2,3,4,5,6,7 -j 2 --out build/signoff/tuning_tt

# reads the runs of make tuning, make jitter CORNER=... at each corner and
# make trim-sweep, and fails where one is missing
plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
