# Embrix: benches through signoff, development decks, measurement tests, CI entry point
CONFIG := signoff/embrix.toml
CORNER ?= tt
CORNERS := tt ss_125C_1v14 ff_m40C_1v26
PYTHON ?= python3
DECK ?= fll
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all loop vco model logic pd pytest layout extract layout-png test corners crossings dev dev-corners loop-full plots clean

all: loop

loop vco model logic pd:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the drawn VCO core; klayout.db comes with the machine's Python, not the venv
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE (a Python with klayout.db) is not set"; exit 1; }
	$(KLAYOUT_PYTHON) layout/vco_core.py build/layout/vco_core.gds

# Magic's extraction of the drawn core (which runs the match first), and the netlist that the benches
# simulate, with its parallel pieces merged
extract: layout
	signoff extract -D merged= --out build/signoff/extract signoff/vco_core.toml vco_core
	python3 layout/merge.py build/extracted/vco_core.spice build/layout/vco_core.spice

# the layout picture in doc/img, from the GDS that make layout builds
layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/vco_core.gds doc/img/vco_core_layout.png

pytest:
	$(PYTHON) -m pytest -q

# CI: tests, then the whole sign-off; OPEN passes, FAIL and ERROR stop
test: pytest extract
	@echo "pending items:"; cat signoff/pending
	signoff run signoff/vco_core.toml
	signoff run $(CONFIG)

# the corner benches at the slow and fast corners, outside CI
corners:
	for corner in ss_125C_1v14 ff_m40C_1v26; do \
	  for bench in vco model loop; do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

# every block's shortest bench once at the four crossings, outside CI
crossings: extract
	$(PYTHON) tb/crossings.py --jobs 4

# one development deck at one corner: make dev DECK=fll CORNER=tt
dev:
	tb/sim.sh tb/$(DECK)_dev.sp $(CORNER) build/dev/$(DECK)-$(CORNER)

dev-corners:
	for corner in $(CORNERS) ss_m40C_1v14 ff_125C_1v26; do \
	  tb/sim.sh tb/$(DECK)_dev.sp $$corner build/dev/$(DECK)-$$corner; \
	done

# the whole transistor deck from a preset with the logic through d_cosim, outside CI
loop-full:
	for corner in $(CORNERS); do signoff sim $(CONFIG) loop_full --corner $$corner; done

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
