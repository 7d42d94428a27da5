# bolsterhold

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
ROW ?= 0
SEED ?= 3
CONFIGS := $(filter-out signoff/%.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit logic-sim signoff channel cal-model cosim clean layout layout-draw crossings

test: unit logic-sim signoff

unit:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/bh_seq_tb.vvp rtl/bh_seq.sv tests/bh_seq_tb.sv
	vvp -n build/logic/bh_seq_tb.vvp

cal-model:
	$(PYTHON) -m bolsterhold.cal_model --corner '$(CORNER)' --seed '$(SEED)'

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

clean:
	rm -rf build
