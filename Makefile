SHELL := /bin/bash
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all sim test unit signoff design layout picture sensitivity mismatch crossings records plots \
	model-sensitivity model-fault model-defaults clean

all: test

$(PYTHON):
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet numpy scipy pytest

# Every division row at tt, each at its own frequency and modulus. signoff sim judges the rows as it
# goes and exits 1 where one is missed, div5_tt among them while it stands in signoff/pending, so its
# status is left to the table, which fails where a run gave no figures.
sim: $(PYTHON) layout logic
	@rm -rf build/sim
	-signoff sim signoff/prescaler.toml div --corner tt --samples 0 -j $(JOBS) --out build/sim
	$(PYTHON) meas/records.py sim build/sim --config signoff/prescaler.toml

design: $(PYTHON)
	$(PYTHON) design/twdiv_design.py

# the modulus logic mapped on the kit's cells by Yosys and typed out as SPICE under build/logic
# A file target, so the unit tests and the sign-off runs that start together never rebuild it twice.
.PHONY: logic
LOGIC_PINS := clk mc ready request0 request1 request2 request3
LOGIC_NETLIST := build/logic/presc_dmlogic.spice
logic: $(LOGIC_NETLIST)
$(LOGIC_NETLIST): rtl/presc_dmlogic.sv rtl/synth.tcl rtl/spice_netlist.py
	@mkdir -p build/logic
	@rm -f build/logic/presc_dmlogic.json $(LOGIC_NETLIST)
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c rtl/synth.tcl > /dev/null
	python3 rtl/spice_netlist.py build/logic/presc_dmlogic.json --top presc_dmlogic --pins $(LOGIC_PINS) \
		--out $(LOGIC_NETLIST)

# magic exits 0 after a script error, so the gds is removed first and its absence is the failure
.PHONY: gds
gds:
	@mkdir -p build/layout
	@rm -f build/layout/presc_twdiv.gds
	$(MAGIC) layout/presc_twdiv.tcl < /dev/null > build/layout/presc_twdiv.log 2>&1
	@test -s build/layout/presc_twdiv.gds || { tail -n 20 build/layout/presc_twdiv.log; exit 1; }

# The benches simulate Magic's extraction with equal parallel fingers merged (layout/merge.py).
# signoff extract writes no netlist for a layout that does not match its schematic.
layout: gds
	@rm -f build/extracted/presc_twdiv.spice build/extracted/presc_twdiv.merged.spice
	signoff extract layout/extract.toml presc_twdiv
	python3 layout/merge.py build/extracted/presc_twdiv.spice --out build/extracted/presc_twdiv.merged.spice

# the drawn core as a picture for the README, outside CI, drawn by the klayout module of $PYTHON_EXE
picture: layout
	"$${PYTHON_EXE:?PYTHON_EXE is not set}" layout/picture.py build/layout/presc_twdiv.gds doc/presc_twdiv_layout.png

# records outside CI, each from one signoff sim run on JOBS cores
JOBS ?= $(shell nproc)
CROSSING_CORNERS := ss_cold_low_rc,ff_hot_1v62_low_rc,ff_hot_1v62_high_rc,ff_cold_high_rc

# each point's least dividing input by bisection, every run a signoff sim call of its own
sensitivity: $(PYTHON) layout logic
	@rm -rf build/sensitivity
	$(PYTHON) meas/sweeps.py window build/sensitivity --config design/sensitivity.toml --jobs $(JOBS) \
		> build/sensitivity.csv
	mv build/sensitivity.csv doc/sensitivity.csv

mismatch: $(PYTHON) layout logic
	-signoff sim signoff/prescaler.toml div --corner tt --samples 30 -j $(JOBS) --at fin=1e9,2e9 --at vid=0.2 --at mc=0 \
		--out build/mismatch
	$(PYTHON) meas/sweeps.py mismatch build/mismatch > build/mismatch.md
	mv build/mismatch.md doc/mismatch.md

# the stability deck takes no input signal, so it runs on its own
crossings: $(PYTHON) layout logic
	-signoff sim design/crossings.toml div --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--at fin=1e9,2e9 --at vid=0.2 --at mc=0 --out build/crossings
	-signoff sim design/crossings.toml wake --corner $(CROSSING_CORNERS) --samples 0 -j $(JOBS) \
		--at fin=1e9,2e9 --at vid=0.2 --out build/crossings-wake
	-signoff sim design/crossings.toml stability --corner $(CROSSING_CORNERS) -j $(JOBS) --out build/crossings-stability
	$(PYTHON) meas/sweeps.py crossings build/crossings build/crossings-stability --wake build/crossings-wake \
		> build/crossings.md
	mv build/crossings.md doc/crossings.md

# waveforms for the datasheet's plots, from one signoff sim run at tt
records: $(PYTHON) layout logic
	@rm -rf build/records
	signoff sim design/records.toml phases wake --corner tt --samples 0 -j 2 --at fin=2e9 --at vid=0.2 \
		--out build/records
	$(PYTHON) meas/records.py phases build/records --config design/records.toml > build/phases.csv
	$(PYTHON) meas/records.py wake build/records --config design/records.toml > build/wake.csv
	mv build/phases.csv doc/phases.csv
	mv build/wake.csv doc/wake.csv

# pd rising at four points of the output period, at tt and ss_cold (doc/park.md)
.PHONY: park first-pulse
park: $(PYTHON) layout logic
	@rm -rf build/park
	-signoff sim design/park.toml park --corner tt,ss_cold --samples 0 -j $(JOBS) --at fin=2e9 --at vid=0.2 \
		--at phase=0,0.25,0.5,0.75 --out build/park
	$(PYTHON) meas/records.py park build/park --config design/park.toml > build/park.md
	mv build/park.md doc/park.md

# division by five at 1.0 and 2.0 GHz at every corner, with the request margin (doc/div5.md)
.PHONY: div5
div5: $(PYTHON) layout logic
	@rm -rf build/div5
	-signoff sim signoff/prescaler.toml div --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0 -j $(JOBS) \
		--at fin=1e9,2e9 --at vid=0.2 --at mc=1 --out build/div5
	$(PYTHON) meas/records.py div5 build/div5 --config signoff/prescaler.toml > build/div5.md
	mv build/div5.md doc/div5.md

# the first output pulse after wake-up at ss_cold, 2.0 and 2.5 GHz (doc/first_pulse.md)
first-pulse: $(PYTHON) layout logic
	@rm -rf build/first-pulse
	-signoff sim signoff/prescaler.toml wake --corner ss_cold --samples 0 -j $(JOBS) --at fin=2e9,2.5e9 --at vid=0.2 \
		--out build/first-pulse
	$(PYTHON) meas/records.py first-pulse build/first-pulse --config signoff/prescaler.toml > build/first_pulse.md
	mv build/first_pulse.md doc/first_pulse.md

# the datasheet's plots, drawn from the committed records in doc/ alone
plots: $(PYTHON)
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) meas/plots.py

# the model bench at tt, ss_hot and ff_hot against the transistor window of make sensitivity
model-sensitivity: $(PYTHON) layout logic
	-MODEL_JOBS=$(JOBS) signoff sim signoff/prescaler.toml model --corner tt,ss_hot,ff_hot -j 1 \
		--out build/model-sensitivity
	$(PYTHON) meas/sweeps.py model build/model-sensitivity --transistor doc/sensitivity.csv \
		> build/model_sensitivity.csv
	mv build/model_sensitivity.csv doc/model_sensitivity.csv

# the model bench at tt on a clone of the last commit with the planted input-buffer slip, set beside
# the clean tt run of model-sensitivity; the bench exits non-zero there, so its status is ignored
FAULT_COPY := build/fault-copy
model-fault: $(PYTHON)
	rm -rf $(FAULT_COPY)
	git clone --quiet . $(FAULT_COPY)
	cd $(FAULT_COPY) && patch -p1 < tests/faults/coupling_small.patch && $(MAKE) layout logic
	-cd $(FAULT_COPY) && signoff sim signoff/prescaler.toml model --corner tt --out $(CURDIR)/build/model-fault
	$(PYTHON) meas/sweeps.py fault build/model-sensitivity build/model-fault > build/model_fault.md
	mv build/model_fault.md doc/model_fault.md

# The model's parameter defaults, typed out from the parameter set that the model bench wrote at tt in
# the last make test. RUN names another run's folder.
RUN ?= build/signoff/prescaler
model-defaults:
	python3 model/defaults.py $(RUN)

unit: $(PYTHON)
	$(PYTHON) -m pytest -q tests

# The chain's configuration runs first. Its planted faults leave most cores idle, so the other
# configurations start once build/signoff/prescaler/faults appears, or once the chain's run ends.
MAIN_CONFIG := signoff/prescaler.toml
signoff: $(PYTHON) layout logic
	@mkdir -p build
	@rm -rf build/signoff/prescaler
	@status=0; \
	signoff run $(MAIN_CONFIG) > build/prescaler.signoff.log 2>&1 & main=$$!; \
	while kill -0 $$main 2>/dev/null && [ ! -d build/signoff/prescaler/faults ]; do sleep 2; done; \
	for config in $(filter-out $(MAIN_CONFIG),$(CONFIGS)); do \
		signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	done; \
	wait $$main; \
	for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		cat $$log; \
		verdict=$$(tail -n 1 $$log); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "$$config: $$verdict"; status=1 ;; \
		esac; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

# the unit tests run beside the sign-off runs, which take far longer
test: $(PYTHON) logic
	$(MAKE) --no-print-directory -j 2 unit signoff

clean:
	rm -rf build spec
