# Raistep build and checks

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: setup test pytest signoff lane budget plots clean

# Install the Python packages the scripts import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Unit tests, then sign-off of every configuration
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: | build
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config > build/signoff.$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff.$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff.$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1 ;; esac; \
	  [ $$code -eq 0 ] || status=1; \
	done; \
	echo "Open items (signoff/pending):"; cat signoff/pending; \
	exit $$status

# Lane at one corner, not a sign-off
lane: setup
	signoff sim signoff/raistep.toml lane --corner $(CORNER)

budget: setup
	$(PYTHON) -m raistep.budget_eye
	$(PYTHON) benches/lane.py --budget

# Channel loss, and the far-end eye of the last `make lane` run
LANE_RUN := build/signoff/raistep.sim.lane/spec/lane/tt
plots: setup
	$(PYTHON) -m raistep.plot_channel
	@test -f $(LANE_RUN)/far_end_eye.png || { echo "run make lane first"; exit 1; }
	cp $(LANE_RUN)/far_end_eye.png doc/far_end_eye.png

clean:
	rm -rf build

build:
	mkdir -p build
