PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIG := signoff/zcd.toml

RTL := rtl/zcd_test.sv rtl/zcd_test_control.sv rtl/zcd_osc_counter.sv
VVP := build/rtl/zcd_test.vvp

.PHONY: all rtl tables setup function test pytest signoff clean logic-bench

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

# Every configuration in signoff/ is run whole, and the open items are printed either way
signoff: rtl
	@status=0; \
	for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
		$(SIGNOFF) run $$config || status=1; \
	done; \
	echo "Open items (signoff/pending):"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build

# LOGIC BENCH
TB_VVP := build/tb/zcd_test_tb.vvp

logic-bench: $(TB_VVP)
	vvp -n $(TB_VVP)

$(TB_VVP): tb/zcd_test_tb.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s zcd_test_tb tb/zcd_test_tb.sv $(RTL)
