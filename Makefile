PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff
CONFIG := signoff/zcd.toml

RTL := rtl/zcd_test.sv rtl/zcd_test_control.sv rtl/zcd_ring_counter.sv
VVP := build/rtl/zcd_test.vvp

.PHONY: all rtl layout layout-png tables setup function test pytest signoff clean logic-bench logic-reset flow overdrive plots macro macro-netlist views

all: rtl layout

# LOGIC FOR D_COSIM
rtl: $(VVP)

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s zcd_test $(RTL)

# LAYOUT
# One Magic script a drawn block, run in a folder of its own so that device cells never mix
LEAVES := stage1 stage2 bias_bank output_inv test_ladder pin_gates swap_path
DRAWN := $(LEAVES) comparator zcd
PDK_ROOT ?= /opt/pdk
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	rm -rf build/layout/$*
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s build/layout/$*/$*.gds || { cat build/layout/$*/magic.log; echo "no GDS written for $*" >&2; exit 1; }
	cp build/layout/$*/$*.gds $@

# A parent reads its children's GDS from the folder above its own
build/layout/comparator.gds: build/layout/stage1.gds build/layout/stage2.gds build/layout/output_inv.gds
build/layout/zcd.gds: build/layout/comparator.gds build/layout/bias_bank.gds build/layout/pin_gates.gds build/layout/swap_path.gds build/layout/test_ladder.gds

# VIEWS FOR AN INTEGRATOR
# The macro's GDS and LEF (build/layout/zcd.gds, build/layout/zcd/zcd.lef), its extracted
# netlist (build/extracted/zcd.spice), and the logic's GDS and netlist from the stock flow
macro: build/layout/zcd.gds

macro-netlist: build/layout/zcd.gds
	$(SIGNOFF) extract signoff/top.toml zcd

views: macro macro-netlist flow

layout-png: layout
	$(PYTHON_EXE) layout/render.py --out doc $(LEAVES:%=build/layout/%.gds) build/layout/zcd.gds

# SIZING TABLES
tables:
	$(PYTHON) -m zcd.gmid --out tables

# PYTHON PACKAGES
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# MAIN JOB
function: rtl layout
	$(SIGNOFF) sim $(CONFIG) function --corner tt

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

# Every configuration in signoff/ is run whole, and the open items are printed either way
signoff: rtl layout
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

# LOGIC BENCH AND RESET TEST
# Each testbench is compiled with the RTL, its top module named as its file
logic-bench: build/tb/zcd_test_tb.vvp
	vvp -n $<

logic-reset: build/tb/zcd_test_reset_tb.vvp
	vvp -n $<

build/tb/%.vvp: tb/%.sv $(RTL)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s $* $< $(RTL)

# STOCK FLOW
flow:
	$(PYTHON) flow/run.py

# DELAY AGAINST OVERDRIVE
# Model and transistors at 5 to 100 mV and on the two current ramps, outside CI
OVERDRIVE_CORNERS := tt ss_hot

overdrive: layout
	for corner in $(OVERDRIVE_CORNERS); do \
		ZCD_OVERDRIVE_SWEEP=1 $(SIGNOFF) sim $(CONFIG) model --corner $$corner -j 1 --out build/overdrive/$$corner || exit 1; \
	done
	$(PYTHON) -m zcd.model_bench --table tables/overdrive.csv $(foreach corner,$(OVERDRIVE_CORNERS),build/overdrive/$(corner)/spec/model/$(corner)/overdrive.csv)

# DATASHEET PLOTS
# From the last whole sign-off run and the recorded overdrive table
plots:
	$(PYTHON) -m zcd.plots build/signoff/zcd tables/overdrive.csv --out doc
