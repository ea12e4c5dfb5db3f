# Ocadel build and sign-off

PYTHON ?= python3
export PDK_ROOT ?= /opt/pdk
export PYTHONPATH := $(CURDIR)/python
SIGNOFF ?= signoff
PYTHON_EXE ?= $(PYTHON)

.PHONY: all setup build gmid layout extracted signoff check pytest decimator flow pulses nodeset crossings mismatch crossings-doc datasheet clean

all: build signoff

# install what the flow imports
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest

build: setup gmid

gmid: build/gmid/gmid_nmos_tt.csv

build/gmid/gmid_nmos_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py --out build/gmid

pytest: setup
	$(PYTHON) -m pytest -q tests/python

# the decimator's Icarus bench outside the sign-off; fails on any mismatch
decimator:
	$(PYTHON) -m ocadel.logic decimator --strict

# the drawn core, with the kit's PCells in KLayout's Python
layout:
	$(PYTHON_EXE) layout/core.py

# Merge the extracted core's parallel fingers and MIM units into instances with m,
# because the closed-loop benches spend their time in device evaluation.
extracted: layout
	$(SIGNOFF) extract signoff/core.toml core
	$(PYTHON) -m ocadel.netlist build/extracted/core.spice build/extracted/core_merged.spice

# the whole sign-off; its last line is the verdict
signoff: build extracted
	status=0; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	$(SIGNOFF) run signoff/ocadel.toml || status=1; \
	exit $$status

# The Python tests run beside the core's sign-off, whose DRC and LVS leave a core idle
# on a two-core machine; their report follows the core's verdict.
check: build extracted
	@mkdir -p build
	status=0; \
	$(MAKE) --no-print-directory pytest > build/pytest.log 2>&1 & tests=$$!; \
	$(SIGNOFF) run signoff/core.toml || status=1; \
	wait $$tests || status=1; \
	cat build/pytest.log; \
	$(SIGNOFF) run signoff/ocadel.toml || status=1; \
	exit $$status

# feedback pulses of each mode for the loop coefficient calculator
pulses: build extracted
	$(SIGNOFF) sim benches/design.toml pulses --corner tt
	$(PYTHON) -m ocadel.loop_cli measured \
	    1=build/signoff/ocadel-design.sim.pulses/spec/pulses/tt/pulses_mode1.csv \
	    0=build/signoff/ocadel-design.sim.pulses/spec/pulses/tt/pulses_mode0.csv

# operating-point guesses of the noise, psrr, stability and restart decks, after a
# change to the front end or the core's layout
nodeset: build extracted
	$(SIGNOFF) sim benches/design.toml nodeset --corner tt
	$(SIGNOFF) sim benches/design.toml stability_nodeset --corner tt
	$(SIGNOFF) sim benches/design.toml restart_nodeset --corner tt

# each block's shortest bench and the impulse bench at the crossing corners, outside CI;
# the document is written even when a run fails, and the target then fails
crossings: build extracted
	$(PYTHON) scripts/crossings.py run; status=$$?; $(PYTHON) scripts/crossings.py doc && exit $$status

# dc and impulse over 5 mismatch samples and the comparator offset over 20, at tt
mismatch: build extracted
	$(PYTHON) scripts/crossings.py mismatch; status=$$?; $(PYTHON) scripts/crossings.py doc && exit $$status

crossings-doc:
	$(PYTHON) scripts/crossings.py doc

# the decimator through the kit's OpenROAD flow, timed at the slow and fast corners
flow:
	$(PYTHON) flow/run.py

# the datasheet's plots and performance table from the last sign-off run, with the
# commit that it ran on as RUN (make datasheet RUN=abc1234)
datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) scripts/plot_datasheet.py
	$(PYTHON_EXE) scripts/plot_layout.py
	$(PYTHON) scripts/datasheet_tables.py --label "the sign-off run of $(RUN)"

clean:
	rm -rf build
