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

# Run the project's tests, then the whole sign-off
test: setup all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/ensclk.toml; status=$$?; echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# Run the logic bench (cocotb around the model, and the reset test)
.PHONY: logic-bench
logic-bench: setup
	signoff sim signoff/ensclk.toml logic --corner tt
