# -----------------------------------------------------------------------------
# Makefile
# Set-up, main job, tests and sign-off
# -----------------------------------------------------------------------------
PYTHON311 ?= python3.11
PYTHON    := build/venv/bin/python
VENV      := build/venv/.installed
SIGNOFF   ?= signoff

.PHONY: job test extract models signoff signoff-ci clean

# -- Environment ---------------------------------------------------------------

$(VENV): pyproject.toml
	test -x $(PYTHON) || $(PYTHON311) -m venv build/venv
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

# -- Main job ------------------------------------------------------------------

extract:
	$(SIGNOFF) extract signoff/wearout_ci.toml

models: $(VENV)
	$(PYTHON) -m wearout models

job: $(VENV) extract
	$(PYTHON) -m wearout job

# -- Checks --------------------------------------------------------------------

test: $(VENV)
	$(PYTHON) -m pytest -q

signoff-ci: job
	$(SIGNOFF) run signoff/wearout_ci.toml

clean:
	rm -rf build
