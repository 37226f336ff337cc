# ------------------------------------------------------------------
# Makefile  logic build, tests and sign-off
# ------------------------------------------------------------------

IVERILOG = iverilog -g2012 -Wall
CONFIG   = signoff/thefloatcdc.toml
JOBS    ?= $(shell nproc)

all: build/cal_sar.vvp layout

build/cal_sar.vvp: rtl/cal_sar.sv
	mkdir -p build
	$(IVERILOG) -s cal_sar -o $@ rtl/cal_sar.sv

logic:
	scripts/logic_bench.sh

flow:
	scripts/flow.sh

# integ1 drawn from the kit's PCells, one KLayout run a device, then
# extracted with the fingers of each PCell merged for simulation speed
layout: build/layout/integ1_extracted.spice

layout-gds: build/layout/integ1.gds

build/layout/integ1.gds: layout/integ1.py layout/pcell.py
	python3 layout/integ1.py

build/layout/integ1_extracted.spice: build/layout/integ1.gds layout/merge_fingers.py circuits/integ1.spice
	signoff extract layout/integ1_extract.toml integ1
	python3 layout/merge_fingers.py build/extracted/integ1.spice $@

gmid:
	python3 scripts/gmid.py

test: all
	python3 -m pytest -q tests

signoff: all
	signoff run $(CONFIG)

# The configurations run side by side. thefloatcdc holds the critical path
# (its rows, then its planted faults), so it may keep half again as many
# simulations as there are cores: its own rows, which signoff starts after
# every locked row, then start while the calibration runs still hold the
# cores, and each of its three faults gets a third of the limit, enough for
# the three corners of the agreement row at once. pairs keeps two runs and
# integ1 one, which fill the cores that thefloatcdc leaves idle. Each log is
# printed whole once its run ends, and the pending list whatever the verdicts.
CHECK_JOBS = signoff/thefloatcdc.toml:$(shell echo $$(( $(JOBS) * 3 / 2 ))) signoff/pairs.toml:2 signoff/integ1.toml:1
CONFIGS    = $(foreach entry,$(CHECK_JOBS),$(firstword $(subst :, ,$(entry))))

check: test
	@mkdir -p build/check; status=0; pids=""; \
	for entry in $(CHECK_JOBS); do \
	  config=$${entry%%:*}; jobs=$${entry##*:}; name=$$(basename $$config .toml); \
	  signoff run -j $$jobs $$config > build/check/$$name.log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "==== signoff run $$config"; cat build/check/$$name.log; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

demo: all
	scripts/demo.sh

# calibration between the locked standoffs, ten a corner, outside CI
SWEEP_CORNERS    = slow_cold fast_hot
SWEEP_STANDOFFS  = 0.25p,0.75p,1.25p,1.75p,2.25p,2.75p,3.25p,3.75p,4.25p,4.75p
SWEEP_JOBS      ?= 5

calibration-sweep: all
	@status=0; \
	for corner in $(SWEEP_CORNERS); do \
	  signoff sim $(CONFIG) calibration --corner $$corner --at cstand=$(SWEEP_STANDOFFS) -j $(SWEEP_JOBS) \
	    --out build/calibration_sweep/$$corner > build/calibration_sweep_$$corner.txt 2>&1 & \
	done; \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	cat build/calibration_sweep_*.txt; exit $$status

# block benches at the four corner crossings, and leakage at fast_hot
CROSSINGS        = slow_hot_low fast_hot_low slow_cold_bcs fast_hot_wcs
CROSSING_BENCHES = comparator ota2 leakage loops ota1 startup

crossings: layout
	@status=0; \
	for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    signoff sim sweeps/crossings.toml $$bench --corner $$corner \
	      --out build/crossings/$$bench/$$corner || status=1; \
	  done; \
	done; \
	signoff sim sweeps/crossings.toml leakage --corner fast_hot \
	  --out build/crossings/leakage/fast_hot || status=1; \
	exit $$status

# integ1 OTA device margins, schematic only (the extraction renames devices)
ota1-devices:
	for corner in typical slow_cold fast_hot; do \
	  signoff sim sweeps/ota1_devices.toml ota1_devices --schematic --corner $$corner \
	    --out build/ota1_devices/$$corner || exit 1; done
	signoff sim sweeps/ota1_devices.toml ota1_devices --schematic --corner slow_cold \
	  --at temp=105 --out build/ota1_devices/slow_hot_low

# fixed-seed block runs for the model, ten seeds at each locked corner
MISMATCH_CORNERS  = typical slow_cold fast_hot
MISMATCH_BENCHES  = capmatch ota1_offset comparator_offset
SIM_JOBS         ?= 2

mismatch:
	@status=0; \
	for corner in $(MISMATCH_CORNERS); do \
	  for bench in $(MISMATCH_BENCHES); do \
	    signoff sim sweeps/mismatch.toml $$bench --corner $$corner --samples 10 -j $(SIM_JOBS) \
	      --out build/mismatch/$$bench/$$corner || status=1; \
	  done; \
	done; \
	signoff sim sweeps/mismatch.toml mimdraw --corner typical --samples 40 -j $(SIM_JOBS) \
	  --out build/mismatch/mimdraw/typical || status=1; \
	exit $$status

# strict against new simulator settings, same deck, outside CI
SPEED_CORNERS = slow_cold fast_hot

speed-pair: layout
	@status=0; \
	for corner in $(SPEED_CORNERS); do \
	  signoff sim sweeps/speed_strict.toml modulator --corner $$corner --at csig=6p -j 1 \
	    --out build/speed_pair/strict/$$corner & \
	  signoff sim $(CONFIG) modulator --corner $$corner --at csig=6p -j 1 \
	    --out build/speed_pair/new/$$corner & \
	done; \
	signoff sim sweeps/speed_strict.toml calibration --corner fast_hot --at cstand=5p -j 1 \
	  --out build/speed_pair/strict/calibration & \
	signoff sim $(CONFIG) calibration --corner fast_hot --at cstand=5p -j 1 \
	  --out build/speed_pair/new/calibration & \
	for job in $$(jobs -p); do wait $$job || status=1; done; \
	exit $$status

clean:
	rm -rf build

.PHONY: all logic flow gmid test signoff check demo crossings mismatch clean layout layout-gds ota1-devices speed-pair \
        calibration-sweep
