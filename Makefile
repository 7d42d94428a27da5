# bolsterhold

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
ROW ?= 0
SEED ?= 3
PARAMS ?=
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))

# bh_seq's clock gate is the kit's own cell, simulated from the kit's functional models
PDK_ROOT ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_CELLS := -DFUNCTIONAL -DUNIT_DELAY= $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

.PHONY: test unit logic-sim logic logic-bench reset-test flow signoff channel cosim clean layout \
	layout-draw crossings datasheet cal-model offset-split

test: unit logic-sim signoff

unit:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/bh_seq_tb.vvp rtl/bh_seq.sv tests/bh_seq_tb.sv $(KIT_CELLS)
	vvp -n build/logic/bh_seq_tb.vvp

# the logic bench, the reset test and the flow print their figures and exit 0 once they ran;
# make logic then holds the figures to the specification's bounds
logic-bench:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/bh_seq_bench.vvp rtl/bh_seq.sv tests/bh_seq_rows.sv \
		tests/bh_seq_bench.sv $(KIT_CELLS)
	vvp -n build/logic/bh_seq_bench.vvp

reset-test:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/bh_seq_reset.vvp rtl/bh_seq.sv tests/bh_seq_reset.sv \
		$(KIT_CELLS)
	vvp -n build/logic/bh_seq_reset.vvp

flow:
	sh flow/run.sh

logic:
	mkdir -p build/logic
	@status=0; \
	for target in logic-bench reset-test flow; do \
		{ $(MAKE) -s $$target || echo "$$target: exit $$?" ; } 2>&1 | tee build/logic/$$target.log; \
	done; \
	$(PYTHON) -m bolsterhold.figures build/logic/logic-bench.log 'failures<=0' 'checks>=1' \
		|| status=1; \
	$(PYTHON) -m bolsterhold.figures build/logic/reset-test.log 'unknown_outputs<=0' || status=1; \
	$(PYTHON) -m bolsterhold.figures build/logic/flow.log 'route_violations<=0' \
		'setup_slack_ns>=0' 'hold_slack_ns>=0' 'clock_gates>=1' 'seq_power_uw<=30' || status=1; \
	grep -h -E '^(failures|checks|unknown_outputs|route_violations|setup_slack_ns|hold_slack_ns|cells|flip_flops|clock_gates|seq_power_uw) = ' \
		build/logic/logic-bench.log build/logic/reset-test.log build/logic/flow.log; \
	if grep -q -E '^(logic-bench|reset-test|flow): exit' build/logic/logic-bench.log \
		build/logic/reset-test.log build/logic/flow.log; then status=1; fi; \
	exit $$status

cal-model:
	$(PYTHON) -m bolsterhold.cal_model --corner '$(CORNER)' --seed '$(SEED)' --params '$(PARAMS)'

cosim:
	sh scripts/build_cosim.sh build/cosim

signoff: layout-draw
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	$(PYTHON) -m bolsterhold.bench_times $(CONFIGS) || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

channel:
	$(PYTHON) -m bolsterhold.channel --corner '$(CORNER)' --vdd '$(VDD)' --temp '$(TEMP)' --row '$(ROW)'

layout: layout-draw
	@status=0; \
	for config in signoff/bh_hold.toml signoff/bh_bootsw.toml; do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

layout-draw:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/core.py

# each block's shortest bench once at the crossings outside the locked corners
CROSSING_CORNERS := ff_hot_low,ss_cold_high,ss_cold_rc_low,ff_hot_rc_high
CROSSING_BENCHES := bootsw_ron hold_array trip bias cmp_speed enc

crossings:
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
		--samples 0 --out build/crossings

# each comparator's preamplifier offset against its whole offset, 20 samples at tt and ff_hot
offset-split:
	$(PYTHON) -m bolsterhold.offset_split build/offset_split tt,ff_hot 20

# doc/datasheet.md and its plots from the last `make test` run in build/
datasheet:
	$(PYTHON) -m bolsterhold.datasheet --build build --out doc

clean:
	rm -rf build
