# Sunlay: `make` builds everything, `make test` checks it (see README).

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python

.PHONY: all venv layouts views test pytest ring-check passives floorplan calibration-check study hand sweep settle mc mismatch proof draw temperature clean

all: layouts views

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	$(PY) -c "import klayout.db, hdl21, sky130_hdl21, numpy, pytest"
	touch $@

venv: $(VENV)/.installed

layouts: venv
	$(PY) -m sunlay.build --out build

# xschem schematics of the core and the block, written from their Circuits. The symbol,
# LEF and Verilog-A views are not written yet, and signoff/pending lists them.
views: layouts
	$(PY) -m sunlay.blocks.ota.schematic xschem/ota_core.sch
	$(PY) -m sunlay.blocks.ota.schematic --block xschem/gain_boosted_ota.sch

pytest: venv
	$(PY) -m pytest -q

# operating-point study of the OTA core, five corners for each P-side candidate
study: venv
	$(PY) -m sunlay.characterisation.study --jobs $(or $(JOBS),2) --devices --widen-m3p 4 --report doc/reports/ota_study.txt

# hand model at the five corners beside the study's AC and noise runs
hand: venv
	$(PY) -m sunlay.analysis.report --jobs $(or $(JOBS),2) --report doc/reports/hand.txt
	$(PY) -m sunlay.analysis.block --corner tt --report doc/reports/block_hand.txt

# every trim code of the block at the five corners, and ff at 70 C for the top tap's well
sweep: venv
	$(PY) -m sunlay.characterisation.sweep --jobs $(or $(JOBS),2) --hot --report doc/reports/bias_sweep.txt

# the servo's settling, loop gains and start-up at the five corners
settle: venv
	$(PY) -m sunlay.characterisation.servo --jobs $(or $(JOBS),2) --report doc/reports/servo.txt

# calibration's pick against a full code sweep, at every corner and in eight samples of each
proof: layouts
	$(PY) -m sunlay.characterisation.proof --report doc/reports/calibration_proof.txt

# calibration over MC_RUNS mismatch samples at CORNER (tt unless given), with histograms,
# and at tt and fs the mismatch model of make mismatch held to it
mc: layouts
	$(PY) -m sunlay.characterisation.mc --samples $(or $(MC_RUNS),500) --corner $(or $(CORNER),tt) \
		$(if $(filter $(or $(CORNER),tt),tt fs),--model doc/reports/mismatch.txt) \
		--report doc/reports/mc_$(or $(CORNER),tt).txt

# the loop bench in 40 mismatch samples at each corner against the margins kept before
# layout, with signoff's own seed or SEED
draw: layouts
	$(PY) -m sunlay.characterisation.draw $(if $(SEED),--seed $(SEED)) \
		--report doc/reports/draw_$(or $(SEED),default).txt

# the span of temperature where every binding row holds, recalibrated, at tt, ff and fs
temperature: venv
	$(PY) -m sunlay.characterisation.temperature --jobs $(or $(JOBS),2) --report doc/reports/temperature.txt

# the mismatch model at tt and fs: each device's share of calibration's error, and its
# prediction of the code, the calibrated stack, the least UGB and the greatest I_Q
mismatch: venv
	$(PY) -m sunlay.analysis.mismatch --jobs $(or $(JOBS),2) --corners tt fs --report doc/reports/mismatch.txt

# the trim's per-bit check at ff, which the stuck-bit fault must fail
calibration-check: venv
	$(PY) -m sunlay.characterisation.calibration --corner ff

ring-check: layouts
	$(PY) -m sunlay.checks.rings build/gds/*.gds

# the passive test instances, extracted and simulated at tt, against their hand values
passives: layouts
	$(PY) -m sunlay.characterisation.passives --jobs $(or $(JOBS),2) --report doc/reports/passives.txt

# every region of the block drawn with the primitives at the current sizing, and its area
floorplan: venv
	$(PY) -m sunlay.characterisation.floorplan --report doc/reports/area.txt

# Both signoff runs go ahead even when pytest fails, so that one CI run shows every
# failure; the target fails if any of the three did.
test: layouts
	@status=0; \
	$(PY) -m pytest -q || status=1; \
	$(PY) -m sunlay.checks.rings build/gds/*.gds > build/ring-check.txt || status=1; \
	tail -n 1 build/ring-check.txt; \
	$(PY) -m sunlay.characterisation.passives --out build/runs/passives > build/passives.txt || status=1; \
	tail -n 1 build/passives.txt; \
	$(PY) -m sunlay.analysis.report --corners tt --out build/runs/hand-tt > build/hand-tt.txt || status=1; \
	tail -n 1 build/hand-tt.txt; \
	$(PY) -m sunlay.characterisation.sweep --corners tt --out build/runs/sweep-tt > build/sweep-tt.txt || status=1; \
	awk '/^Marked/ {found = 1} found && /^\| tt / {print; exit}' build/sweep-tt.txt; \
	$(PY) -m sunlay.characterisation.servo --corners tt --out build/runs/servo-tt > build/servo-tt.txt || status=1; \
	grep '^Servo crossing' build/servo-tt.txt; \
	$(PY) -m sunlay.analysis.block --corner tt --out build/runs/block-tt > build/block-tt.txt || status=1; \
	tail -n 1 build/block-tt.txt; \
	$(PY) -m sunlay.characterisation.floorplan > build/floorplan.txt || status=1; \
	grep '^Sum of regions' build/floorplan.txt || status=1; \
	signoff run signoff/primitives.toml || status=1; \
	signoff run signoff/ota.toml || status=1; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
