PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIG := signoff/zcd.toml

RTL := rtl/zcd_test.sv rtl/zcd_test_control.sv rtl/zcd_osc_counter.sv
VVP := build/rtl/zcd_test.vvp

.PHONY: all rtl tables setup function test pytest signoff clean

all: rtl

# LOGIC FOR D_COSIM
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s zcd_test $(RTL)

# SIZING TABLES
tables:
	$(PYTHON) -m zcd.gmid --out tables

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
function: rtl
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: rtl
	$(SIGNOFF) run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

test: pytest signoff

clean:
	rm -rf build
