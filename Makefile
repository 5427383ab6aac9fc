# wacmd: set-up, the closed loop, the tests and the sign-off
#   make loop        the loop bench at tt, its progress as it runs: prints its figures and
#                    misses, writes doc/plots/loop_lock.png
#   make test        pytest, then the sign-off (signoff run signoff/wacmd.toml), then the
#                    pending list, then the drawn ring's sign-off (make ring)
#   make sim BENCH=ring CORNER=tt   one bench at one corner, while designing
#   make plots       the ring's tuning curves at the three corners (doc/plots/ring_tuning.png)
#   make layout      the ring's layout: build/gds/wacmd_ring.gds from layout/wacmd_ring.tcl (Magic),
#                    and its LVS schematic build/lvs/wacmd_ring.spice (the drawn schematic,
#                    no wire loads)
#   make layout-plot doc/plots/ring_layout.png from the built GDS
#   make ring        the drawn ring's sign-off (signoff run signoff/ring.toml)
#   make spur-aim    the loop bench at ff_cold with the PFD's reference 21 ps off (outside CI;
#                    design review, R24), all the machine's cores
#   make crossings   the block benches at the crossings of the corners (outside CI), one
#                    bench at a time on CROSS_JOBS cores (default 2)

PYTHON ?= python3
JOBS   ?= $(shell nproc)
# ngspice runs at a time from one bench (benches/wacmd/spice.py): two, so that the sign-off's
# JOBS benches put about 2 x JOBS decks on the machine, not the 20 to 25 of up to 5 a bench
export WACMD_NGSPICE_JOBS ?= 2
CONFIG := signoff/wacmd.toml
STAMP  := build/.setup
CROSSINGS := ss_cold,ff_hot,ss_hot_rclow,ff_cold_rchigh
CROSS_BENCHES := ring inj div pfd cp bias trk lpf obuf
# cores for make crossings; ring and div run two ngspice decks a corner, so half as many corners
CROSS_JOBS ?= 2

.PHONY: setup loop spur-aim test pytest signoff sim plots crossings clean layout layout-plot ring

setup: $(STAMP)
$(STAMP): requirements.txt
	$(PYTHON) -m pip install --no-cache-dir -q -r requirements.txt
	@command -v ngspice >/dev/null || { echo "error: ngspice is not on PATH"; exit 1; }
	@command -v iverilog >/dev/null || { echo "error: iverilog is not on PATH"; exit 1; }
	@command -v yosys >/dev/null || { echo "error: yosys is not on PATH"; exit 1; }
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@mkdir -p build && touch $@

# the main job: the bench's progress as it runs, its figures and misses at the end; all the
# machine's cores (one ngspice thread a run); fails only when the bench fails to run
loop: setup
	$(PYTHON) benches/loop_job.py --config $(CONFIG) --corner tt --out build/loop --jobs $(shell nproc)

# the spur at the pump's 3-sigma offset (R24), recorded in the design notes
spur-aim: setup
	$(PYTHON) benches/loop_job.py --config signoff/spur_aim.toml --corner ff_cold --out build/spur_aim \
	  --plot build/spur_aim_lock.png --jobs $(shell nproc)

pytest: setup
	$(PYTHON) -m pytest -q tests

# one sign-off run, CONFIG and its log: the log printed, then MORE; fails on SIGNOFF FAIL or a
# non-zero exit
define signoff_run
	@echo "signoff run $(1) -j $(JOBS)"
	@signoff run $(1) -j $(JOBS) > $(2) 2>&1; status=$$?; \
	  cat $(2); $(3) \
	  if grep -q '^SIGNOFF FAIL' $(2) || [ $$status -ne 0 ]; then \
	    echo "sign-off of $(1) failed"; exit 1; fi
endef

signoff: setup
	$(call signoff_run,$(CONFIG),build/signoff.log,echo; echo "== signoff/pending =="; cat signoff/pending;)

test: pytest signoff ring

sim: setup
	signoff sim $(CONFIG) $(BENCH) --corner $(or $(CORNER),tt) --out build/sim/$(BENCH)

plots: setup
	signoff sim $(CONFIG) ring --corner tt,ss_hot,ff_cold -j 3 --out build/plots
	$(PYTHON) benches/ring_plot.py doc/plots/ring_tuning.png \
	  "signoff sim $(CONFIG) ring --corner tt,ss_hot,ff_cold, commit $$(git rev-parse --short HEAD)" \
	  build/plots/spec/ring/*/ring_tuning.csv

# signoff sim exits non-zero for a missed row as well as a failed run: the table's script reads
# the logs, writes doc/crossings.md and fails when a run failed or a bench left no values
crossings: setup
	@for b in $(CROSS_BENCHES); do \
	  j=$(CROSS_JOBS); case $$b in ring|div) j=$$(( (j + 1) / 2 ));; esac; \
	  echo "crossings: $$b, -j $$j, log build/crossings_$$b.log"; \
	  signoff sim signoff/crossings.toml $$b --corner $(CROSSINGS) -j $$j \
	    --out build/crossings/$$b > build/crossings_$$b.log 2>&1; \
	done; true
	$(PYTHON) doc/crossings_table.py "make crossings, commit $$(git rev-parse --short HEAD)"

PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
RING_GDS := build/gds/wacmd_ring.gds

RING_LVS := build/lvs/wacmd_ring.spice

# the ring's LVS schematic: the schematic the layout draws (layout/wacmd_ring_drawn.spice, release
# 0.2's ring until the redesign is drawn) without its floorplan wire loads (Cw_*)
layout: $(RING_GDS) $(RING_LVS)
$(RING_LVS): layout/wacmd_ring_drawn.spice
	@mkdir -p build/lvs
	sed '/^Cw_/d' $< > $@
$(RING_GDS): layout/wacmd_ring.tcl
	@test -f $(MAGICRC) || { echo "error: no $(MAGICRC): set PDK_ROOT to the kit's root"; exit 1; }
	@mkdir -p build/gds && rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/wacmd_ring.tcl < /dev/null > build/gds/wacmd_ring.log 2>&1 \
	  || { tail -20 build/gds/wacmd_ring.log; exit 1; }
	@if grep -q '^Error' build/gds/wacmd_ring.log; then grep '^Error' build/gds/wacmd_ring.log; rm -f $@; exit 1; fi
	@test -s $@ || { echo "error: magic wrote no $@ (build/gds/wacmd_ring.log)"; exit 1; }

layout-plot: $(RING_GDS)
	$(PYTHON) layout/plot_layout.py $(RING_GDS) doc/plots/ring_layout.png \
	  "make layout-plot, commit $$(git rev-parse --short HEAD)"

ring: setup layout
	$(call signoff_run,signoff/ring.toml,build/ring.log,)

clean:
	rm -rf build
