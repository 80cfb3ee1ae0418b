# -----------------------------------------------------------------------------
# Makefile
# Set-up, main job, tests and sign-off
# -----------------------------------------------------------------------------
PYTHON311 ?= python3.11
PYTHON    := build/venv/bin/python
VENV      := build/venv/.installed
SIGNOFF   ?= signoff
CI_CELLS  := inv_1 a21oi_1 nand3b_4 nand2_1 buf_1
CELLS     := inv_1 a21oi_1 mux2i_1 xnor2_1 fa_1 nand3b_4 clkinv_8 nand2_1 nor2_1 buf_1
LIBERTY   := build/liberty/wearout_hd__tt_025C_1v80.lib build/liberty/wearout_hd__tt_025C_1v80_10y.lib

.PHONY: job library test extract models mapping sdf signoff-ci clean lvf-%

# -- Environment ---------------------------------------------------------------

$(VENV): pyproject.toml
	test -x $(PYTHON) || $(PYTHON311) -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# -- Main job ------------------------------------------------------------------

extract:
	$(SIGNOFF) extract signoff/wearout_ci.toml
	$(SIGNOFF) extract signoff/wearout_classifier.toml

models: $(VENV)
	$(PYTHON) -m wearout models

job: $(VENV) extract
	$(PYTHON) -m wearout job
	$(PYTHON) -m wearout library $(CI_CELLS) --lvf inv_1

# Ten cells at both corners with LVF at the aged one, the Monte Carlo of the
# CI sample again at a second base seed, signed off whole, then reported. A
# cell without committed LVF grids stands on signoff/pending as lvf:CELL. Every
# session goes through the result cache, so a run that is cut short and
# started again loses only its unfinished sessions.
library: $(VENV)
	$(SIGNOFF) extract signoff/wearout.toml
	$(PYTHON) -m wearout job $(CELLS)
	$(PYTHON) -m wearout library $(CELLS) --lvf $(CELLS) --out build/library
	$(PYTHON) -m wearout lvf-seed $(CI_CELLS)
	$(PYTHON) -m wearout map build/library/wearout_hd__tt_025C_1v80.lib build/library/wearout_hd__tt_025C_1v80_10y.lib
	$(PYTHON) -m wearout spef designs/paths.toml
	$(PYTHON) -m wearout sdf build/library/wearout_hd__tt_025C_1v80.lib build/library/wearout_hd__tt_025C_1v80_10y.lib \
		--design designs/paths.v --top paths --spef build/spef/paths.spef --slew 0.1 --load 0.005
	$(SIGNOFF) run signoff/wearout.toml
	$(PYTHON) -m wearout library-report
	$(PYTHON) -m wearout lvf-report --lib build/library --signoff build/signoff/wearout --out build/reports/lvf.md

# The LVF of one cell on its own, into the cache that make library reads; the
# job ages all ten cells, because their devices set the calibrated range that
# every LVF deck carries
lvf-%: $(VENV)
	$(SIGNOFF) extract signoff/wearout.toml
	$(PYTHON) -m wearout job $(CELLS)
	$(PYTHON) -m wearout library $* --corners tt_025C_1v80_10y --lvf $* --out build/lvf/$*

# -- Checks --------------------------------------------------------------------

test: $(VENV)
	$(PYTHON) -m pytest -q

mapping:
	$(PYTHON) -m wearout map $(LIBERTY)

sdf:
	$(PYTHON) -m wearout spef designs/paths_ci.toml
	$(PYTHON) -m wearout sdf $(LIBERTY) --design designs/paths_ci.v --top paths_ci --spef build/spef/paths_ci.spef \
		--slew 0.1 --load 0.005

signoff-ci: job mapping sdf
	$(SIGNOFF) run signoff/wearout_ci.toml
	$(SIGNOFF) run signoff/wearout_classifier.toml

clean:
	rm -rf build
