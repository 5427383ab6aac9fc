# wacmd: set-up, the closed loop at the typical corner, the tests and the sign-off.
#   make loop    the whole PLL locked at N = 7.5, tt: prints the loop's figures and writes
#                doc/plots/loop_lock.png (the lock transient)
#   make test    pytest on the benches' measurements and the cells, then the sign-off
#                (signoff run signoff/wacmd.toml), then the pending list
#   make sim BENCH=ring CORNER=tt   one bench at one corner, while designing
#   make loop-behavioural           the loop bench on the behavioural blocks (benches/behavioural)
#   make plots   the ring's tuning curves at the three corners (doc/plots/ring_tuning.png)

PYTHON ?= python3
JOBS   ?= $(shell nproc)
CONFIG := signoff/wacmd.toml
STAMP  := build/.setup

.PHONY: setup loop test pytest signoff sim loop-behavioural plots clean

setup: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@mkdir -p build && touch $@

loop: setup
	signoff sim $(CONFIG) loop --corner tt --out build/loop
	@cp build/loop/spec/loop/tt/loop_lock.png doc/plots/loop_lock.png
	@echo "lock transient: doc/plots/loop_lock.png"

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	@echo "signoff run $(CONFIG) -j $(JOBS)"
	@signoff run $(CONFIG) -j $(JOBS) > build/signoff.log 2>&1; status=$$?; \
	  cat build/signoff.log; echo; echo "== signoff/pending =="; cat signoff/pending; \
	  if grep -q '^SIGNOFF FAIL' build/signoff.log || [ $$status -ne 0 ]; then \
	    echo "sign-off failed"; exit 1; fi

test: pytest signoff

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt) --out build/sim/$(BENCH)

loop-behavioural: setup
	@mkdir -p build/behavioural
	@printf '.param vdd=1.8\n.temp 25\n' > build/behavioural/header.spice
	SIGNOFF_CORNER=tt SIGNOFF_PROCESS=tt SIGNOFF_VDD=1.8 SIGNOFF_TEMP=25 \
	SIGNOFF_HEADER=$(CURDIR)/build/behavioural/header.spice \
	SIGNOFF_NETLIST=$(CURDIR)/benches/behavioural/wacmd_beh.spice \
	SIGNOFF_DIR=$(CURDIR)/build/behavioural/run \
	  $(PYTHON) benches/loop.py --behavioural --only-nominal

plots: setup
	signoff sim $(CONFIG) ring --corner tt,ss_hot,ff_cold -j 3 --out build/plots
	$(PYTHON) benches/ring_plot.py doc/plots/ring_tuning.png \
	  "signoff sim $(CONFIG) ring --corner tt,ss_hot,ff_cold, commit $$(git rev-parse --short HEAD)" \
	  build/plots/spec/ring/*/ring_tuning.csv

clean:
	rm -rf build
