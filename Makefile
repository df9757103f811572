PYTHON ?= python3
VENV := build/venv
BENCHES := sp_hi sp_lo spread tran_hi match loop powerup

.PHONY: all venv test pytest signoff tt clean

all: test

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

pytest: venv
	$(VENV)/bin/python -m pytest -q -p no:cacheprovider tests

signoff: venv
	signoff run signoff/bazra.toml

# every bench at the typical corner, for design work
tt: venv
	for bench in $(BENCHES); do signoff sim signoff/bazra.toml $$bench --corner tt || exit 1; done

test: pytest signoff
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
