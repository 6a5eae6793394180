# Embrix: set-up, sign-off, benches through signoff, development decks, measurement tests
CONFIG := signoff/embrix.toml
CORNER ?= tt
CORNERS := tt ss_125C_1v14 ff_m40C_1v26
VENV := build/venv
PYTHON := $(CURDIR)/$(VENV)/bin/python
DECK ?= fll
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
PDK_ROOT ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
TOOLS := ngspice signoff iverilog vvp verilator magic netgen klayout yosys openroad

# the benches and signoff run with the project's Python environment first on PATH
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT FLOW_HOME

.PHONY: all setup sign-off loop vco msb model bw logic pd supply flow pytest layout extract layout-png test corners crossings dev dev-corners loop-full loop-settling handover plots clean

# the main job: draw and extract the core, sign off both configurations, renew the plots
all: sign-off plots

# CI: the measurement tests beside the same sign-off; OPEN passes, FAIL and ERROR stop. The bench times are
# printed whatever the verdict, and a run folder or bench log that can't be read fails the target too.
test: setup extract
	@echo "pending items:"; cat signoff/pending
	@status=0; ( $(call side_by_side,pytest vco_core embrix) ) || status=1; \
	$(PYTHON) bench/ci_times.py build/signoff/embrix build/signoff/vco_core || status=1; exit $$status

# The two configurations write only to their own build/signoff/NAME, so they run side by side
sign-off: setup extract
	@echo "pending items:"; cat signoff/pending
	@$(call side_by_side,vco_core embrix)

JOB_pytest = $(PYTHON) -m pytest -q
JOB_vco_core = signoff run signoff/vco_core.toml
JOB_embrix = signoff run $(CONFIG)

# Starts each job at once with its own log in build/logs, prints a log whole when its job ends, and fails
# once all have ended if any failed. A job killed before it wrote its exit status counts as failed.
side_by_side = mkdir -p build/logs; rm -f $(foreach job,$(1),build/logs/$(job).status); \
	$(foreach job,$(1),( start=$$(date +%s); echo "== $(JOB_$(job))" > build/logs/$(job).log; \
	  $(JOB_$(job)) >> build/logs/$(job).log 2>&1; status=$$?; \
	  echo "== $(job): exit $$status after $$(( $$(date +%s) - start )) s" >> build/logs/$(job).log; \
	  echo $$status > build/logs/$(job).status; flock build/logs/print.lock cat build/logs/$(job).log ) & ) \
	wait; failed=""; \
	for job in $(1); do test "$$(cat build/logs/$$job.status 2>/dev/null)" = 0 || failed="$$failed $$job"; done; \
	test -z "$$failed" || { echo "failed:$$failed"; exit 1; }

# set-up on a fresh machine of this kind: the machine's tools are checked, a missing python3-venv is
# installed, and the Python packages go into build/venv
setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f "$(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi" || { echo "missing kit: ihp-sg13g2 under PDK_ROOT"; exit 1; }
	@test -d "$(FLOW_HOME)/platforms/ihp-sg13g2" || { echo "missing: ORFS with the ihp-sg13g2 platform at FLOW_HOME"; exit 1; }
	@test -n "$(KLAYOUT_PYTHON)" && "$(KLAYOUT_PYTHON)" -c "import klayout.db" || { echo "missing: a Python with klayout.db (PYTHON_EXE)"; exit 1; }
	dpkg -s python3-venv >/dev/null 2>&1 || { apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq python3-venv; }
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --no-cache-dir -r requirements.txt
	touch $@

loop vco msb model bw pd supply: setup extract
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the logic's benches run no corner and need no layout
logic flow: setup
	signoff sim $(CONFIG) $@ --corner tt

# the drawn VCO core; klayout.db comes with the machine's Python, not the venv
layout:
	@test -n "$(KLAYOUT_PYTHON)" || { echo "PYTHON_EXE (a Python with klayout.db) is not set"; exit 1; }
	$(KLAYOUT_PYTHON) layout/vco_core.py build/layout/vco_core.gds

# Magic's extraction of the drawn core (which runs the match first), and the netlist that the benches
# simulate, with its parallel pieces merged
extract: setup layout
	signoff extract -D merged= --out build/signoff/extract signoff/vco_core.toml vco_core
	python3 layout/merge.py build/extracted/vco_core.spice build/layout/vco_core.spice

# the layout picture in doc/img, from the GDS that make layout builds
layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/vco_core.gds doc/img/vco_core_layout.png

pytest: setup
	$(PYTHON) -m pytest -q

# the corner benches at the slow and fast corners, outside CI
corners: setup extract
	for corner in ss_125C_1v14 ff_m40C_1v26; do \
	  for bench in vco model loop; do signoff sim $(CONFIG) $$bench --corner $$corner; done; \
	done

# every block's shortest bench once at the four crossings, outside CI
crossings: setup extract
	$(PYTHON) tb/crossings.py --jobs 4

# one development deck at one corner: make dev DECK=fll CORNER=tt
dev:
	tb/sim.sh tb/$(DECK)_dev.sp $(CORNER) build/dev/$(DECK)-$(CORNER)

dev-corners: setup extract
	for corner in $(CORNERS) ss_m40C_1v14 ff_125C_1v26; do \
	  tb/sim.sh tb/$(DECK)_dev.sp $$corner build/dev/$(DECK)-$$corner; \
	done

# the loop bench with its settling run, outside CI
loop-settling: setup extract
	for corner in $(CORNERS); do signoff sim $(CONFIG) loop_settling --corner $$corner; done

# the whole transistor deck from a precharged preset with the logic through d_cosim, the three corners side
# by side, outside CI
loop-full: setup extract
	signoff sim $(CONFIG) loop_full

# the settling run at eight divider delays 20 ps apart, the three corners side by side, outside CI
handover: setup extract
	signoff sim $(CONFIG) handover

plots: setup
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
