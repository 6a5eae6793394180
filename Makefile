# Embrix: benches through signoff, development decks, measurement tests, CI entry point
CONFIG := signoff/embrix.toml
CORNER ?= tt
CORNERS := tt ss_125C_1v14 ff_m40C_1v26
PYTHON ?= python3
DECK ?= fll

.PHONY: all loop vco model logic pytest test corners crossings dev dev-corners loop-full plots clean

all: loop

loop vco model logic:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q

# CI: tests, then the whole sign-off; OPEN passes, FAIL and ERROR stop
test: pytest
	@echo "pending items:"; cat signoff/pending
	signoff run $(CONFIG)

# the corner benches at the slow and fast corners, outside CI
corners:
	for corner in ss_125C_1v14 ff_m40C_1v26; do \
	  for bench in vco model loop; do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

# the vco bench at the two crossings (ss cold at low supply, ff hot at high supply)
crossings:
	signoff sim $(CONFIG) vco --corner ss_125C_1v14 --at temp=-40
	signoff sim $(CONFIG) vco --corner ff_m40C_1v26 --at temp=125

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
