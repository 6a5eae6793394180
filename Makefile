# Embrix: benches through signoff, measurement tests, CI entry point
CONFIG := signoff/embrix.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all loop vco pytest test corners plots clean

all: loop

loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

vco:
	signoff sim $(CONFIG) vco --corner $(CORNER)

pytest:
	$(PYTHON) -m pytest -q

# CI: tests, then the whole sign-off; OPEN passes, FAIL and ERROR stop
test: pytest
	@echo "pending items:"; cat signoff/pending
	signoff run $(CONFIG)

# both benches at the two extreme corners, outside CI
corners:
	for corner in ss_125C_1v14 ff_m40C_1v26; do \
	  signoff sim $(CONFIG) vco --corner $$corner; \
	  signoff sim $(CONFIG) loop --corner $$corner; \
	done

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
