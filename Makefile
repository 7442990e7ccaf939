# ============================================================================
# Makefile  USTIX build, tests, benches and plots
# ============================================================================

PYTHON_VERSION ?= python3
VENV           := build/venv
PY             := $(VENV)/bin/python
XSCHEM         := xschem --rcfile xschem/xschemrc -n -s -q -x -o build/xschem

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS   := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCHEMATICS))

.PHONY: all venv netlists test signoff loop loop-full plots noise model flow clean

all: venv netlists cosim

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_VERSION) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ----------------------------------------------------------------------------
# Leaf-cell netlists
# ----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem needs its own folder under HOME, and runs one at a time
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $${HOME:-/tmp}/.xschem
	$(XSCHEM) $<

# ----------------------------------------------------------------------------
# Logic library for d_cosim
# ----------------------------------------------------------------------------

COSIM_DIR := build/cosim
COSIM_LIB := $(COSIM_DIR)/ustix_cosim.so
RTL       := $(wildcard rtl/*.sv)

.PHONY: cosim

cosim: $(COSIM_LIB)

# vlnggen names the library after a .v source and, given only .sv sources,
# writes it as ".so", so it is renamed here
$(COSIM_LIB): $(RTL)
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice -b -- vlnggen --top-module ustix_cosim \
		$(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; false; }
	mv $(COSIM_DIR)/.so $@

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: all
	$(PY) -m pytest -q tests

signoff: all
	signoff run signoff/ustix.toml

# ----------------------------------------------------------------------------
# Closed loop at the typical corner and plots
# ----------------------------------------------------------------------------

LOOP_RUN := build/signoff/ustix.sim.loop/spec/loop/typical

loop: all
	-signoff sim signoff/ustix.toml loop --corner typical
	$(PY) benches/loop_plot.py $(LOOP_RUN) doc/plots/lock_transient.png

# The whole transistor settle at the three corners side by side, out of CI
LOOP_FULL_RUN := build/signoff/ustix-loop-full.sim.loop_full/spec/loop_full

loop-full: all
	-signoff sim benches/loop_full.toml loop_full --corner typical,slow,fast -j 3
	$(PY) benches/loop_full_results.py $(LOOP_FULL_RUN) doc/results/loop_full.md

# The tuning plot draws the band tables of the DCO bench's five runs that are
# kept in doc/results
plots: all
	$(PY) benches/dco_plot.py

# ----------------------------------------------------------------------------
# Noise estimate and jitter budget at the typical corner
# ----------------------------------------------------------------------------

NOISE_RUN := build/signoff/ustix-model.sim.noise/spec/noise/typical

noise: all
	signoff sim benches/model.toml noise --corner typical
	$(PY) model/budget.py $(NOISE_RUN)/noise.json --plot doc/plots/phase_noise.png \
		--results model/noise_results.md --defaults model/noise_defaults.py

# ----------------------------------------------------------------------------
# Model and spur benches at the three corners, as sign-off runs them
# ----------------------------------------------------------------------------

# Their figures are recorded from this target's run folders in
# doc/results/model.md
MODEL_RUN := build/signoff/ustix.sim.model/spec/model
SPUR_RUN  := build/signoff/ustix.sim.spur/spec/spur

model: all
	-signoff sim signoff/ustix.toml model --corner typical,slow,fast -j 3
	-signoff sim signoff/ustix.toml spur --corner typical,slow,fast -j 3
	$(PY) benches/model_results.py doc/results/model.md "Model bench=$(MODEL_RUN)" "Spur bench=$(SPUR_RUN)"

# ----------------------------------------------------------------------------
# Logic through the kit's OpenROAD flow, with slack, violations and power
# ----------------------------------------------------------------------------

# NUM_CORES sets the flow's threads (default 4). The flow bench reads the
# layout that logic-layout built, if its inputs have not changed since.
flow: all
	signoff sim signoff/ustix.toml flow --corner typical

logic-layout: all
	$(PY) benches/flow.py --build

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Generated bench decks
# ----------------------------------------------------------------------------

# The DTC deck is committed, so that sign-off runs it as written
benches/dtc.sp: benches/dtc_deck.py benches/dtc_schedule.py
	$(PYTHON_VERSION) benches/dtc_deck.py

# ----------------------------------------------------------------------------
# DCO start-up after reset, three corners and both crossings, out of CI
# ----------------------------------------------------------------------------

.PHONY: logic-layout dco-start

dco-start: all
	-signoff sim benches/dco_start.toml dco_start --corner typical,slow,fast -j 2
	-signoff sim benches/dco_start.toml dco_start --corner slow --at temp=-40
	-signoff sim benches/dco_start.toml dco_start --corner fast --at temp=125 --at vdd=1.71
