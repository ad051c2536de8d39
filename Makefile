SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all sim test unit signoff design clean

all: test

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy pytest

sim: $(PYTHON)
	signoff sim signoff/prescaler.toml div --corner tt --samples 0

design: $(PYTHON)
	$(PYTHON) design/twdiv_design.py

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON)
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config 2>&1 | tee build/$$name.signoff.log; \
		verdict=$$(tail -n 1 build/$$name.signoff.log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

test: unit signoff

clean:
	rm -rf build spec
