CELLS := refbuf dco divider retimer tdc outbuf
PYTHON ?= python3
XSCHEM_HOME := $(HOME)/.xschem
export TMPDIR := /tmp

.PHONY: all setup netlists loop test clean

all: netlists

# Install the Python packages that the benches and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

netlists: $(CELLS:%=build/xschem/%.spice)

# Netlist one leaf schematic
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(XSCHEM_HOME)
	xschem -n -s -q -x --rcfile xschem/xschemrc -o build/xschem $<
	@test -s $@

# Run the transistor loop at the typical corner
loop: setup all
	signoff sim signoff/ensclk.toml loop --corner tt

# Run the project's tests, then the whole sign-off of every configuration
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup all
	$(PYTHON) -m pytest -q tests
	@status=0; started=$$(date +%s); \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "CPU time of the benches and the fault reruns:"; $(PYTHON) -m benches.cpu build/signoff || status=1; \
	echo "wall time of the sign-off: $$(( ($$(date +%s) - started) / 60 )) minutes"; \
	echo "Open items in signoff/pending:"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build

# Sweep the DCO bands at tt and draw their tuning curves at both temperature ends
.PHONY: dco-figure
dco-figure: setup all
	signoff sim signoff/ensclk.toml dco --corner tt --samples 0 --out build/dco_figure
	$(PYTHON) benches/dco_bench.py plot build/dco_figure/spec/dco/tt_temp_-40/command.log \
		build/dco_figure/spec/dco/tt_temp_125/command.log --label "-40 C" --label "125 C" \
		--title "dco bench, schematic, tt 1.8 V (make dco-figure)" --out doc/figures/dco_tuning_tt.png

# Run the logic bench (cocotb around the model, and the reset test)
.PHONY: logic-bench
logic-bench: setup
	signoff sim signoff/ensclk.toml logic --corner tt
