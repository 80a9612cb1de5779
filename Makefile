# Obelisk-Twin build

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/controller_cosim.so
RTL := rtl/sar_controller.sv rtl/controller_cosim.sv
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := cmp_pair cdac tgate dac_driver top_switch

.PHONY: build layout layout-png sim unit logic controller-upsets flow signoff test clean crossings linearity upset-rate datasheet-runs plots strike-map trip-spread settling-record

build: $(COSIM_LIB)

# vlnggen names its library after the first .v source and ignores .sv, so the
# wrapper is linked in as controller_cosim.v. It also exits with status 0 when
# Verilator or the compiler fails, so the library itself is checked afterwards.
# Keep -march=native out of the flags, because gcc 12 miscompiles with it on some hosts.
$(COSIM_LIB): $(RTL)
	@echo "cosim: building $@ with Verilator through ngspice vlnggen"
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	ln -s ../../rtl/controller_cosim.sv $(COSIM_DIR)/controller_cosim.v
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module controller_cosim -Wall \
		controller_cosim.v ../../rtl/sar_controller.sv > vlnggen.log 2>&1 < /dev/null
	@test -f $@ || { tail -n 40 $(COSIM_DIR)/vlnggen.log; echo "cosim: vlnggen made no $@"; exit 1; }
	@echo "cosim: $@ ready"

# Magic exits with status 0 after a Tcl error, so each GDS is removed first
# and checked afterwards.
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUT_CELLS); do \
		gds=build/layout/$$cell.gds; log=build/layout/$$cell.log; \
		echo "layout: drawing $$gds with layout/$$cell.tcl"; \
		rm -f $$gds; \
		magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl > $$log 2>&1 < /dev/null; \
		grep "^$$cell:" $$log || true; \
		test -f $$gds || { tail -n 20 $$log; echo "layout: magic made no $$gds"; exit 1; }; \
	done

# pictures of the drawn cells for the docs
layout-png: layout
	@for cell in $(LAYOUT_CELLS); do \
		$(PYTHON_EXE) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

# six conversions at tt, codes beside the ideal ones
sim: build layout
	signoff sim signoff/obelisk.toml conv6 --corner tt --out build/sim
	@grep -h "^frame" build/sim/spec/conv6/tt/post.log

# measurement scripts
unit:
	python3 -m pytest -q tests

# controller bench and reset test in Icarus
logic:
	bash tests/logic/run.sh

# single and double register flips in the controller, recorded in doc/controller_upsets.md
controller-upsets:
	rm -rf build/records/controller_upsets
	SIGNOFF_DIR=build/records/controller_upsets bash tests/logic/run.sh upset
	python3 records/report.py controller build/records/controller_upsets --revision $(REVISION) \
		> build/records/controller_upsets.md
	mv build/records/controller_upsets.md doc/controller_upsets.md

# controller through the stock OpenROAD flow, four Liberty corners
flow:
	bash flow/run.sh

# every configuration, then the open items
signoff: build layout
	@status=0; for config in $(CONFIGS); do \
		echo "signoff: $$config"; signoff run $$config || status=1; \
	done; \
	echo "signoff: open items (signoff/pending)"; cat signoff/pending; exit $$status

test: build layout unit signoff

# each block's shortest bench at the crossing corners, outside CI, recorded in doc/crossings.md
CROSSING_CORNERS := ss_cold_lowrc ff_hot_highrc sf fs
CROSSING_BENCHES := tdec track kick wake_vdd
crossings: build layout
	rm -rf build/crossings
	mkdir -p build/crossings
	{ for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do echo $$bench $$corner; done; done; \
	  echo wake_vdd ss_cold; echo wake_vdd ff_low; } | xargs -P 4 -n 2 sh -c \
	  'signoff sim crossings/crossings.toml $$0 --corner $$1 --out build/crossings/$$0_$$1 > build/crossings/$$0_$$1.log 2>&1; \
	   echo "crossings: $$0 at $$1 finished"'
	python3 crossings/report.py build/crossings > doc/crossings.md

# model records outside CI, written up in doc/linearity.md and doc/upsets.md
# Each corner runs nominal and with four fixed-seed mismatch samples, one corner at a time.
RECORD_CORNERS := tt ss_cold ss_hot ff_hot ff_low
REVISION = $(shell git rev-parse --short HEAD)

linearity:
	rm -rf build/records/linearity
	signoff sim records/records.toml linearity --corner tt --out build/records/linearity/nominal
	signoff sim records/records.toml linearity --corner tt --samples 4 --out build/records/linearity/mismatch
	python3 records/report.py linearity build/records/linearity --revision $(REVISION) > build/records/linearity.md
	mv build/records/linearity.md doc/linearity.md

upset-rate:
	rm -rf build/records/upsets
	for corner in $(RECORD_CORNERS); do \
		signoff sim records/records.toml upsets --corner $$corner --out build/records/upsets/nominal_$$corner && \
		signoff sim records/records.toml upsets --corner $$corner --samples 4 --out build/records/upsets/mismatch_$$corner \
		|| exit 1; \
	done
	python3 records/report.py upsets build/records/upsets --revision $(REVISION) > build/records/upsets.md
	mv build/records/upsets.md doc/upsets.md

# one 100 fC strike into each class of net, recorded in doc/strike_map.md
# The plates' deck runs at ss_cold and every deck at tt, two runs at a time. The ss_cold run is the
# longest, so it starts first.
STRIKE_MAP_RUNS := strike_map_plates:ss_cold strike_map_plates:tt strike_map_front:tt strike_map_comparators:tt \
	strike_map_clocks:tt

strike-map:
	rm -rf build/records/strike_map
	mkdir -p build/records/strike_map
	echo $(STRIKE_MAP_RUNS) | tr ' :' '\n ' | xargs -P 2 -n 2 sh -c \
	  'start=$$(date +%s); signoff sim records/records.toml $$0 --corner $$1 --out build/records/strike_map/$$0_$$1 \
	     > build/records/strike_map/$$0_$$1.log 2>&1; status=$$?; \
	   echo "strike-map: $$0 at $$1 took $$(($$(date +%s) - start)) s, exit $$status" | tee -a build/records/strike_map/$$0_$$1.log; \
	   exit $$status'
	python3 records/report.py strike_map build/records/strike_map --revision $(REVISION) > build/records/strike_map.md
	mv build/records/strike_map.md doc/strike_map.md

# trip points with floating plates over 30 mismatch samples at tt, recorded in doc/trip_spread.md
trip-spread: build layout
	rm -rf build/records/trip_spread
	signoff sim records/records.toml trip_spread --corner tt --samples 30 --out build/records/trip_spread/mismatch
	python3 records/report.py trip_spread build/records/trip_spread --revision $(REVISION) > build/records/trip_spread.md
	mv build/records/trip_spread.md doc/trip_spread.md

# the settling bench at CI's tolerance and at reltol 1e-5, every corner, recorded in doc/settling.md
settling-record: build layout
	rm -rf build/records/settling
	mkdir -p build/records/settling
	for corner in $(RECORD_CORNERS); do echo settling $$corner; echo settling_fine $$corner; done | xargs -P 4 -n 2 sh -c \
	  'signoff sim records/records.toml $$0 --corner $$1 --out build/records/settling/$$0_$$1 \
	     > build/records/settling/$$0_$$1.log 2>&1 || { tail -n 20 build/records/settling/$$0_$$1.log; exit 1; }'
	python3 records/report.py settling build/records/settling --revision $(REVISION) > build/records/settling.md
	mv build/records/settling.md doc/settling.md

# transistor and model runs at tt behind the datasheet's plots
datasheet-runs: build layout
	rm -rf build/datasheet
	signoff sim records/records.toml waveforms --corner tt --out build/datasheet/waveforms
	signoff sim signoff/obelisk.toml model --corner tt --out build/datasheet/model

plots:
	python3 doc/plots.py --revision $(REVISION)

clean:
	rm -rf build
