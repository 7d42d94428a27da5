# bolsterhold

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
CORNER ?= tt
VDD ?= 1.8
TEMP ?= 27
ROW ?= 0
CONFIGS := $(filter-out signoff/%.limits.toml signoff/wip_%.toml,$(wildcard signoff/*.toml))

.PHONY: test unit logic-sim signoff channel cosim clean layout layout-draw

test: unit logic-sim signoff

unit:
	$(PYTHON) -m pytest -p no:cacheprovider -q tests

logic-sim:
	mkdir -p build/logic
	iverilog -g2012 -o build/logic/bh_seq_tb.vvp rtl/bh_seq.sv tests/bh_seq_tb.sv
	vvp -n build/logic/bh_seq_tb.vvp

cosim:
	sh scripts/build_cosim.sh build/cosim

signoff:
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

clean:
	rm -rf build
