# ==============================================================================
# Makefile  Build, check and sign-off of the bandgap and POR block
# ==============================================================================

SPEC       ?= specs/bg_por.toml
DESIGN     ?= designs/bg_por.toml
BUILD      ?= build
PDK_ROOT   ?= /opt/pdk
PDK        ?= sky130A
PYTHON     ?= python3
VENV       ?= .venv
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(VENV)/bin/python)

VENV_PY    := $(VENV)/bin/python
MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
MAGIC      := magic -dnull -noconsole -rcfile $(MAGICRC)

# The copy's own sources come first, so a fault planted in a copy of the
# project is rendered even though the package is installed from the original.
RENDER     := PYTHONPATH=$(CURDIR)/src $(VENV_PY) -m tapsor.netlist

export PDK_ROOT

.PHONY: setup build check design size mc-full bench-size signoff run test lock clean

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ------------------------------------------------------------------------------
# Build: renders netlists and layouts, judges nothing
# ------------------------------------------------------------------------------

build: setup
	$(RENDER) $(DESIGN) $(BUILD)
	mkdir -p $(BUILD)/designs && { [ $(DESIGN) -ef $(BUILD)/designs/bg_por.toml ] || cp $(DESIGN) $(BUILD)/designs/bg_por.toml; }
	rm -f $(BUILD)/gds/pnp_array.gds $(BUILD)/gds/res_array.gds $(BUILD)/gds/bias.gds $(BUILD)/gds/startup.gds $(BUILD)/gds/ring.gds \
	    $(BUILD)/gds/opamp.gds $(BUILD)/gds/bandgap.gds $(BUILD)/gds/bandgap.mag
	PNP_ARRAY_PARAMS=$(BUILD)/layout/pnp_array.params.tcl \
	    $(MAGIC) layout/pnp_array.tcl < /dev/null > $(BUILD)/layout/pnp_array.log 2>&1
	@test -s $(BUILD)/gds/pnp_array.gds || { tail -20 $(BUILD)/layout/pnp_array.log; \
	    echo "make build: Magic wrote no pnp_array.gds"; exit 1; }
	RES_ARRAY_PARAMS=$(BUILD)/layout/res_array.params.tcl \
	    $(MAGIC) layout/res_array.tcl < /dev/null > $(BUILD)/layout/res_array.log 2>&1
	@test -s $(BUILD)/gds/res_array.gds || { tail -20 $(BUILD)/layout/res_array.log; \
	    echo "make build: Magic wrote no res_array.gds"; exit 1; }
	BIAS_PARAMS=$(BUILD)/layout/bias.params.tcl \
	    $(MAGIC) layout/bias.tcl < /dev/null > $(BUILD)/layout/bias.log 2>&1
	@test -s $(BUILD)/gds/bias.gds || { tail -20 $(BUILD)/layout/bias.log; \
	    echo "make build: Magic wrote no bias.gds"; exit 1; }
	STARTUP_PARAMS=$(BUILD)/layout/startup.params.tcl \
	    $(MAGIC) layout/startup.tcl < /dev/null > $(BUILD)/layout/startup.log 2>&1
	@test -s $(BUILD)/gds/startup.gds || { tail -20 $(BUILD)/layout/startup.log; \
	    echo "make build: Magic wrote no startup.gds"; exit 1; }
	RING_PARAMS=$(BUILD)/layout/ring.params.tcl \
	    $(MAGIC) layout/ring.tcl < /dev/null > $(BUILD)/layout/ring.log 2>&1
	@test -s $(BUILD)/gds/ring.gds || { tail -20 $(BUILD)/layout/ring.log; \
	    echo "make build: Magic wrote no ring.gds"; exit 1; }
	OPAMP_PARAMS=$(BUILD)/layout/opamp.params.tcl \
	    $(MAGIC) layout/opamp.tcl < /dev/null > $(BUILD)/layout/opamp.log 2>&1
	@test -s $(BUILD)/gds/opamp.gds || { tail -20 $(BUILD)/layout/opamp.log; \
	    echo "make build: Magic wrote no opamp.gds"; exit 1; }
	BANDGAP_PARAMS=$(BUILD)/layout/bandgap.params.tcl \
	    $(MAGIC) layout/bandgap.tcl < /dev/null > $(BUILD)/layout/bandgap.log 2>&1
	@test -s $(BUILD)/gds/bandgap.gds || { tail -20 $(BUILD)/layout/bandgap.log; \
	    echo "make build: Magic wrote no bandgap.gds"; exit 1; }

# ------------------------------------------------------------------------------
# Own checks of the built layout
# ------------------------------------------------------------------------------

check:
	$(KLAYOUT_PY) layout/check_matching.py pnp --design $(DESIGN) $(BUILD)/gds/pnp_array.gds
	$(KLAYOUT_PY) layout/check_matching.py res --design $(DESIGN) $(BUILD)/gds/res_array.gds
	$(KLAYOUT_PY) layout/emitter_resistance.py $(BUILD)/gds/pnp_array.gds --design $(DESIGN) \
	    --work $(BUILD)/extract/pnp_array --cross-check
	$(KLAYOUT_PY) layout/net_capacitance.py $(BUILD)/gds/opamp.gds --top opamp \
	    --work $(BUILD)/extract/opamp_cap --pair gate vss 30f --pair cz vss 1p
	$(KLAYOUT_PY) layout/net_capacitance.py $(BUILD)/gds/bandgap.gds --top bandgap \
	    --work $(BUILD)/extract/bandgap_cap --pair gate vss 30f --pair cz vss 1p
	$(KLAYOUT_PY) layout/chain_resistance.py $(BUILD)/gds/res_array.gds --design $(DESIGN) \
	    --work $(BUILD)/extract/res_array --cross-check --schematic $(BUILD)/cells/res_array.spice
	$(KLAYOUT_PY) layout/chain_resistance.py $(BUILD)/gds/bandgap.gds --top bandgap --design $(DESIGN) \
	    --work $(BUILD)/extract/bandgap --cross-check --schematic $(BUILD)/cells/res_array.spice

# ------------------------------------------------------------------------------
# Sizing from the analysis, which rewrites the committed design
# ------------------------------------------------------------------------------

design: setup
	PYTHONPATH=$(CURDIR)/src $(VENV_PY) -m tapsor.design --spec $(SPEC) -o $(DESIGN)

# ------------------------------------------------------------------------------
# Study and characterisation of a run folder
# ------------------------------------------------------------------------------

TAPSOR := PYTHONPATH=$(CURDIR)/src $(VENV_PY) -m tapsor.cli

size: setup
	$(TAPSOR) size $(SPEC) --corners tt,ss,ff,sf,fs --temps -40,27,125 -o $(BUILD)/bg

mc-full: build
	$(TAPSOR) check $(BUILD) --mc 500 --seed 7

bench-size: build
	PYTHONPATH=$(CURDIR)/src $(VENV_PY) benches/bench_size.py --spec $(SPEC) --build $(BUILD) --out $(BUILD)/bench_size

# ------------------------------------------------------------------------------
# Sign-off
# ------------------------------------------------------------------------------

signoff:
	signoff run signoff/bg_por.toml -D build=$(BUILD)

run: build
	$(MAKE) --no-print-directory check
	$(MAKE) --no-print-directory signoff

# Every stage runs, so one failure does not hide the next, and the pending
# list is printed whatever the verdict.
test: setup
	@failed=0; \
	stage() { name=$$1; shift; echo "==> $$name"; start=$$(date +%s); "$$@"; status=$$?; \
	    echo "==> $$name: $$(( $$(date +%s) - start )) s, exit $$status"; \
	    [ $$status -eq 0 ] || failed=1; }; \
	stage unit-tests $(VENV_PY) -m pytest -q; \
	stage build $(MAKE) --no-print-directory build; \
	stage check $(MAKE) --no-print-directory check; \
	stage signoff $(MAKE) --no-print-directory signoff; \
	echo "==> signoff/pending"; cat signoff/pending; \
	exit $$failed

# ------------------------------------------------------------------------------
# Housekeeping
# ------------------------------------------------------------------------------

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf $(BUILD)
