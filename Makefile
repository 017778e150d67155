PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := conversion compression offset mode power headroom

.PHONY: setup sim test pytest signoff gmid

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build
	touch $@

# MAIN JOB
sim: setup
	@for bench in $(BENCHES); do signoff sim signoff/oshmix.toml $$bench --corner tt || exit 1; done

# TESTS AND SIGN-OFF
test: pytest signoff

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# DESIGN SWEEPS
gmid: setup
	$(PYTHON) tools/gmid.py
