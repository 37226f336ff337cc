# ------------------------------------------------------------------
# Makefile  logic build, tests and sign-off
# ------------------------------------------------------------------

IVERILOG = iverilog -g2012 -Wall
CONFIG   = signoff/thefloatcdc.toml

all: build/cal_sar.vvp

build/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build
	$(IVERILOG) -s cal_sar -o $@ rtl/cal_sar.sv

logic:
	scripts/logic_bench.sh

gmid:
	python3 scripts/gmid.py

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# the pending list is printed whatever the verdict
check: test
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

demo: all
	scripts/demo.sh

# about an hour of CPU a run, nine runs: outside CI, figures recorded in README
calibration: all
	signoff sim sweeps/calibration.toml calibration --out build/calibration

clean:
	rm -rf build

.PHONY: all logic gmid test signoff check demo calibration clean
