# thamax: `make` runs the rectify bench at typical, `make test` the tests and sign-off.
VENV := .venv
comma := ,
space := $(subst ,, )
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RECTIFY_RUN := build/signoff/thamax.sim.rectify/spec/rectify/tt
CORE_GDS := build/gds/thamax_core.gds
OSDI := build/model/thamax.osdi
MODEL_CORNERS := tt,slow_cold,fast_hot,slow_passives_low
MODEL_RUNS := build/signoff/thamax.sim.model_fit/spec/model_fit

.PHONY: all setup layout layout-png model model-fit rectify test pytest signoff datasheet crossings tc-crossings sweep emg envelope-records yield clean

all: rectify

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

layout: $(CORE_GDS)

$(CORE_GDS): layout/thamax_core.py spice/thamax_core.sp $(VENV)/.done
	$(PYTHON) layout/thamax_core.py

model: $(OSDI)

$(OSDI): model/thamax.va
	@mkdir -p $(dir $@)
	openvaf model/thamax.va -o $@

# Refits model/corners.sp from the model bench's block simulations at every corner.
# The bench's agreement row reads the old constants, so its miss here is expected.
model-fit: setup layout model
	rm -rf $(MODEL_RUNS)
	-signoff sim -j $$(nproc) signoff/thamax.toml model_fit --corner $(MODEL_CORNERS)
	$(PYTHON) -m thamax.fit write model/corners.sp $(MODEL_RUNS)/tt $(MODEL_RUNS)/slow_cold $(MODEL_RUNS)/fast_hot $(MODEL_RUNS)/slow_passives_low

layout-png: $(CORE_GDS)
	$(PYTHON) layout/render.py $(CORE_GDS) doc/thamax_core_layout.png

rectify: setup layout
	signoff sim signoff/thamax.toml rectify --corner tt
	$(PYTHON) -m thamax.plot rectify build/rectify_tt.png $(RECTIFY_RUN)
	@echo "plot: build/rectify_tt.png"

test: signoff pytest

pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout model
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run -j $$(nproc) $$config || exit 1; done

# The datasheet's figures and table, from the sign-off runs already in build/signoff.
# RUN_LABEL names them in the table, for example RUN_LABEL="signoff run, commit abc1234".
SHEET_RUN := build/signoff/thamax/spec
SHEET_CORE_RUN := build/signoff/thamax_core/spec
SHEET_INPUTS := $(SHEET_RUN)/values.csv $(SHEET_CORE_RUN)/values.csv $(SHEET_RUN)/rectify/tt $(SHEET_RUN)/rectify/tt_amp_0.3 $(SHEET_RUN)/offset
CORE_RUN_LABEL ?= $(RUN_LABEL)
datasheet: setup layout
	@for input in $(SHEET_INPUTS); do \
	  test -e $$input || { echo "datasheet: no $$input; make signoff runs both configurations and leaves it" >&2; exit 1; }; \
	done
	@test -n "$(RUN_LABEL)" || { echo 'datasheet: name the run in build/signoff, as in make datasheet RUN_LABEL="signoff run, commit abc1234"' >&2; exit 1; }
	$(PYTHON) -m thamax.plot rectify doc/rectify_100_300.png $(SHEET_RUN)/rectify/tt $(SHEET_RUN)/rectify/tt_amp_0.3
	$(PYTHON) -m thamax.plot spread doc/offset_spread.png signoff/thamax.toml path_offset $(SHEET_RUN)/offset
	$(PYTHON) -m thamax.characteristics doc/characteristics.rst \
	  signoff/thamax.toml $(SHEET_RUN)/values.csv "$(RUN_LABEL)" \
	  signoff/thamax_core.toml $(SHEET_CORE_RUN)/values.csv "$(CORE_RUN_LABEL)"
	$(MAKE) --no-print-directory layout-png

# Corners outside the locked set, run once by hand and recorded in the design notes
CROSSINGS := fast_hot_low,fast_passives_high
CORE_CROSSINGS := $(CROSSINGS),slow_passives_low
crossings: setup layout
	status=0; \
	signoff sim -j $$(nproc) --out build/crossings/thamax crossings/thamax.toml splitter_loops startup rectify --corner $(CROSSINGS) || status=1; \
	signoff sim -j $$(nproc) --out build/crossings/thamax_core crossings/thamax_core.toml core_alone --corner $(CORE_CROSSINGS) || status=1; \
	exit $$status

# The locked extremes with every res_xhigh_po scaled by the kit's temperature coefficient,
# which ngspice drops, run once by hand and recorded in the design notes. The core's copy
# is made from its extraction.
TC_CORNERS := slow_cold fast_hot
tc-crossings: setup layout
	signoff extract signoff/thamax_core.toml thamax_core
	$(PYTHON) -m thamax.tc copies tc/thamax.toml build/tc tt $(TC_CORNERS) --from thamax_core=build/extracted/thamax_core.spice
	status=0; \
	signoff sim -j $$(nproc) --out build/tc_run tc/thamax.toml splitter_loops core_loops offset startup --corner $(subst $(space),$(comma),$(TC_CORNERS)) || status=1; \
	signoff sim -j $$(nproc) --samples 0 --out build/tc_nominal tc/thamax.toml offset trim --corner $(subst $(space),$(comma),$(TC_CORNERS)) || status=1; \
	$(PYTHON) -m thamax.tc tails build/tc_run/spec/splitter_loops $(TC_CORNERS) || status=1; \
	exit $$status

# Long records on the model, outside CI
JOBS ?= 2
SWEEP_RUNS := build/sweep/transistors

# signoff sim holds every rectify row at each point it runs, and some rows miss at
# 10 mV by their own terms, so its exit status is only reported. The sweep judges
# each run by its record and fails on any point that has none.
sweep: setup layout model
	signoff sim -j $(JOBS) --out $(SWEEP_RUNS) signoff/thamax.toml rectify --corner $(MODEL_CORNERS) --at amp=0.01,0.1,0.3 --at freq=1000,10000 \
		|| echo "sweep: signoff sim exited non-zero; every run is checked below"
	$(PYTHON) -m thamax.sweep $(SWEEP_RUNS)/spec/rectify build/sweep doc/sweep.csv doc/sweep.png

# Rectify spread across mismatch, outside CI. A shorter trial run takes, for example,
# make yield SPREAD_SAMPLES=3 SPREAD_CORNERS=tt. Failed runs are listed in the table and fail the target.
# The trimmed spread runs the trim search on each sample first (make yield SPREAD_BENCHES=trim_rectify_spread
# runs it alone), and its table goes beside the untrimmed one.
SPREAD_SAMPLES ?= 30
SPREAD_CORNERS ?= tt,slow_cold
SPREAD_BENCHES ?= rectify_spread trim_rectify_spread
SPREAD_RUNS := build/spread
yield: setup layout
	signoff sim -j $(JOBS) --out $(SPREAD_RUNS) --samples $(SPREAD_SAMPLES) --corner $(SPREAD_CORNERS) spread/thamax.toml $(SPREAD_BENCHES) \
		|| echo "yield: signoff sim exited non-zero; every sample is checked below"
	status=0; \
	for bench in $(SPREAD_BENCHES); do \
	  case $$bench in rectify_spread) doc=doc/rectify_spread;; trim_rectify_spread) doc=doc/rectify_spread_trimmed;; *) echo "yield: no table for $$bench" >&2; exit 1;; esac; \
	  $(PYTHON) -m thamax.spread spread/thamax.toml $(SPREAD_RUNS)/spec/$$bench $$doc.rst $$doc.png \
	    --samples $(SPREAD_SAMPLES) --corner $(SPREAD_CORNERS) --bench $$bench || status=1; \
	done; \
	exit $$status

emg: setup model
	$(PYTHON) -m thamax.emg build/emg doc/emg.png

# env's ripple against frequency and its wake-up after pd, for the datasheet, from the model alone
envelope-records: setup model
	$(PYTHON) -m thamax.envelope_records build/envelope doc/envelope_records.rst doc/envelope_records.png

clean:
	rm -rf build
