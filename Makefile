# Raistep build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup tools test pytest signoff lane budget plots gds extract layout-plot ami ibis clean

# Install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Model, logic testbench and AMI library from source
tools: model logic ami

# Model tests, then the unit tests and the sign-off of every configuration side by side
test: setup tools model-test
	@$(MAKE) --no-print-directory -j2 pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Cores of each configuration's run, 8 in all, because the three run at once
# raistep holds the lanes, the combiner codes and every sampled row, and the other two finish
# in a fraction of its time on one core each.
SIGNOFF_CORES := raistep=6 txout=1 delay_array=1

# Every configuration at once; each log is printed when its run ends
signoff: model logic extract | build
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cores=$$(echo "$(SIGNOFF_CORES)" | tr ' ' '\n' | sed -n "s/^$$name=//p"); \
	  if [ -z "$$cores" ]; then \
	    echo "no share of the cores for $$config in SIGNOFF_CORES" > build/signoff.$$name.log; \
	    echo 1 > build/signoff.$$name.code; continue; \
	  fi; \
	  echo "signoff run $$config -j $$cores"; \
	  ( signoff run $$config -j $$cores > build/signoff.$$name.log 2>&1; \
	    echo $$? > build/signoff.$$name.code ) & \
	done; \
	wait; \
	status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  cat build/signoff.$$name.log; \
	  last=$$(tail -n 1 build/signoff.$$name.log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ "$$(cat build/signoff.$$name.code)" = 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Lane at one corner, not a sign-off; the bench's progress is printed while it runs
lane: setup model logic extract
	$(PYTHON) benches/lane.py --follow $(CORNER)

# Logic through the stock OpenROAD flow once, not a sign-off
.PHONY: flow
flow: setup extract
	signoff sim signoff/raistep.toml flow --corner tt --out build/sim/flow

budget: setup
	$(PYTHON) -m raistep.budget_eye
	$(PYTHON) benches/lane.py --budget

# Channel loss, and the far-end eye and training trace of the last `make lane` run at CORNER
LANE_RUN = build/signoff/raistep.sim.lane/spec/lane/$(CORNER)
plots: setup
	$(PYTHON) -m raistep.plot_channel
	@test -f $(LANE_RUN)/far_end_eye.png || { echo "run make lane CORNER=$(CORNER) first"; exit 1; }
	cp $(LANE_RUN)/far_end_eye.png doc/far_end_eye.png
	cp $(LANE_RUN)/training_trace.png doc/training_trace.png

# txout and delay array layouts from their klayout.db scripts, and the txout plot
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r
PYTHON_EXE ?= python3
# The kit's PCell library writes a fixed file name under TMPDIR, so two builds at once (the planted
# faults build side by side) need a folder each.
gds:
	mkdir -p build/gds/tmp
	TMPDIR=$(CURDIR)/build/gds/tmp $(KLAYOUT_RUN) layout/txout.py
	TMPDIR=$(CURDIR)/build/gds/tmp $(KLAYOUT_RUN) layout/delay_array.py

# Magic's extractions of txout and the delay array, with their parallel fingers merged for simulation
extract: gds
	signoff extract signoff/txout.toml txout -D extracted= --out build/signoff/extract
	$(PYTHON) layout/merge_fingers.py build/extracted/txout.spice build/extracted/txout_merged.spice
	signoff extract signoff/delay_array.toml delay_array -D extracted= --out build/signoff/extract
	$(PYTHON) layout/merge_fingers.py build/extracted/delay_array.spice build/extracted/delay_array_merged.spice

layout-plot: gds
	$(PYTHON_EXE) layout/plot.py build/gds/txout.gds doc/txout_layout.png
	$(PYTHON_EXE) layout/plot.py build/gds/delay_array.gds doc/delay_array_layout.png 400 620

# Serializer margin scan and crossed corners, outside CI
.PHONY: margins crossed
margins: setup extract
	$(PYTHON) benches/margins.py

crossed: setup model logic extract
	$(PYTHON) benches/crossed.py

# PRBS15 lane at the slow corner, trained on PRBS15, outside CI; writes doc/lane_prbs15.md
.PHONY: lane-prbs15
lane-prbs15: setup model logic extract
	$(PYTHON) benches/lane.py --pattern prbs15 --bits 640 --page doc/lane_prbs15.md

# Long runs on the model, bathtub and loss sweep, two runs at a time, outside CI
.PHONY: long-runs
long-runs: setup model logic extract
	$(PYTHON) benches/long_runs.py

# Lane at 1.0, 2.0 and 2.5 Gb/s at every corner, three runs at a time, outside CI; writes doc/rates.md
.PHONY: rates
rates: setup model logic extract
	$(PYTHON) benches/rates.py

# Resync window at every corner and at 2.5 Gb/s at slow, three runs at a time, outside CI; writes doc/resync_window.md
.PHONY: window
window: setup extract
	$(PYTHON) benches/window_scan.py --jobs 3

# C++ driver and channel model
MODEL_CXXFLAGS := -O2 -std=c++17 -Wall -Wextra -Wpedantic -fPIC -Imodel/include
MODEL_LIBS := -lfftw3 -lm
MODEL_OBJECTS := $(patsubst model/src/%.cpp,build/model/obj/%.o,$(wildcard model/src/*.cpp))

.PHONY: model model-test
model: build/model/libraistep_model.a build/model/raistep_model build/model/test_model

build/model/obj/%.o: model/src/%.cpp model/include/raistep_model.hpp
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -c $< -o $@

build/model/libraistep_model.a: $(MODEL_OBJECTS)
	$(AR) rcs $@ $^

build/model/raistep_model: model/tool/raistep_model.cpp build/model/libraistep_model.a
	$(CXX) $(MODEL_CXXFLAGS) $< build/model/libraistep_model.a $(MODEL_LIBS) -o $@

build/model/test_model: model/test/test_model.cpp build/model/libraistep_model.a
	$(CXX) $(MODEL_CXXFLAGS) $< build/model/libraistep_model.a $(MODEL_LIBS) -o $@

model-test: model
	build/model/test_model tests/cases

# AMI transmitter on the model's driver, copied next to the .ibs that names it
AMI_SOURCES := ibis/raistep_tx.cpp ibis/raistep_tx_corners.cpp ibis/glibc_compat.cpp
# Symbols sent to their GLIBC_2.2.5 versions by ibis/glibc_compat.cpp
AMI_WRAPPED := fstat64 pthread_once __pthread_key_create _dl_find_object __libc_single_threaded log
AMI_LDFLAGS := -shared -static-libstdc++ -static-libgcc -Wl,--gc-sections -Wl,--no-undefined \
  -Wl,--version-script=ibis/raistep_tx.map $(foreach symbol,$(AMI_WRAPPED),-Wl,--wrap=$(symbol))

ami: build/ibis/raistep_tx.so ibis/raistep_tx.so

build/ibis/raistep_tx.so: $(AMI_SOURCES) ibis/raistep_tx.hpp ibis/raistep_tx.map build/model/libraistep_model.a
	@mkdir -p $(@D)
	$(CXX) $(MODEL_CXXFLAGS) -Iibis -fvisibility=hidden -ffunction-sections -fdata-sections $(AMI_SOURCES) \
	  build/model/libraistep_model.a $(AMI_LDFLAGS) -o $@

ibis/raistep_tx.so: build/ibis/raistep_tx.so
	cp $< $@

# IBIS tables, AMI data and channel file from ngspice runs at tt, slow and fast, outside CI
ibis: setup extract
	$(PYTHON) ibis/generate.py
	$(PYTHON) ibis/touchstone.py

# Logic testbench, closed on the model through DPI
LOGIC_SOURCES := $(wildcard rtl/*.sv)

.PHONY: logic
logic: build/logic/logic_tb

# Verilator's own make does not see the model library change, so the old binary is removed to force the link.
build/logic/logic_tb: benches/logic_tb.sv $(LOGIC_SOURCES) build/model/libraistep_model.a
	@mkdir -p $(@D)
	@rm -f $@
	verilator --binary --timing -j 2 --top-module logic_tb -Mdir build/logic/obj -o $(CURDIR)/$@ \
	  benches/logic_tb.sv $(LOGIC_SOURCES) $(CURDIR)/build/model/libraistep_model.a -LDFLAGS "$(MODEL_LIBS)"

clean:
	rm -rf build

build:
	mkdir -p build
