# pufir: receiver slice, model and benches

PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all lane model test signoff crossed wire-loads channel-plot plots clean logic logic-synth frontend-cases \
	flow layout-plot gain-loop trim-table stage-delays merged-check pole-sweep tap-sizes swing-range

all: test

# lane at one corner, figures from the transistors
lane: build/.deps
	signoff sim signoff/pufir.toml lane --corner $(CORNER)

model: build/.deps
	signoff sim signoff/pufir.toml model --corner $(CORNER)

# logic: synthesis check, then the self-checking bench in Icarus around the model
logic: build/.deps logic-synth
	$(PYTHON) -m pufir.logic_bench

logic-synth:
	mkdir -p build
	yosys -q -p "read_slang rtl/*.sv; synth -top pufir_logic; stat" -l build/logic_synth.log

# the logic through the kit's stock flow on asap7, as the flow bench runs it, into build/flow
flow:
	$(PYTHON) -m pufir.flow

# routed layout of the logic from a flow run: make layout-plot FLOW_RUN=/tmp/flow-run2/spec/flow/tt
FLOW_RUN ?= build/flow

layout-plot:
	klayout -zz -r generators/layout_plot.py -rd run=$(FLOW_RUN) -rd out=doc/logic_layout.png

# front-end cases for the logic bench, from the block decks at tt, ss and ff (a few minutes)
frontend-cases: build/.deps
	$(PYTHON) generators/frontend_cases.py

# delay trim over all 16 codes at tt, ss and ff into pufir/trim_table.csv, a corner a job (about
# 12 CPU-minutes a corner)
TRIM_JOBS ?= 3

trim-table: build/.deps
	$(PYTHON) -m pufir.trim_table --jobs $(TRIM_JOBS)

# each stage's delay on the whole line at the corner's trim code, outside CI
stage-delays: build/.deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m pufir.delay --stages

# margins of each delay stage's gain loop on the line mismatch bench's line, outside CI
gain-loop: build/.deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m pufir.gain_loop

# The five taps' pulse decks on the netlist as signoff composes it and on its copy with the parallel
# units merged, outside CI. A model bench run composes the corner's header and netlist, and it exits
# non-zero while a model row is open, so its status is ignored here. MODEL_RUN=build/x/spec/model/ss
# takes the two files from an earlier model run at that corner instead.
MODEL_RUN ?=

merged-check: build/.deps
ifeq ($(MODEL_RUN),)
	-signoff sim signoff/pufir.toml model --corner $(CORNER) --out build/merged_check/$(CORNER)/model
endif
	$(PYTHON) -m pufir.merged_check --corner $(CORNER) \
	  --inputs $(or $(MODEL_RUN),build/merged_check/$(CORNER)/model/spec/model/$(CORNER))

# The model's eye against the summer's pole at a fixed gain-bandwidth, outside CI, at ss unless
# CORNER is given. GBW (GHz) replaces the measured g0*p0 and gets a folder of its own, and
# MODEL_RUN reuses a model run's composed files as merged-check does.
GBW ?=
POLE_CORNER = $(if $(filter command line environment,$(origin CORNER)),$(CORNER),ss)
POLE_OUT = build/pole_sweep/$(POLE_CORNER)$(if $(GBW),/gbw_$(GBW))

pole-sweep: build/.deps
ifeq ($(MODEL_RUN),)
	-signoff sim signoff/pufir.toml model --corner $(POLE_CORNER) --out build/pole_sweep/$(POLE_CORNER)/model
endif
	$(PYTHON) -m pufir.pole_sweep --corner $(POLE_CORNER) --out $(POLE_OUT) $(if $(GBW),--gbw $(GBW)) \
	  --inputs $(or $(MODEL_RUN),build/pole_sweep/$(POLE_CORNER)/model/spec/model/$(POLE_CORNER))

# tap tails chosen by the reference eye at moved summer poles, outside CI
tap-sizes: build/.deps
ifeq ($(MODEL_RUN),)
	-signoff sim signoff/pufir.toml model --corner $(POLE_CORNER) --out build/tap_sizes/$(POLE_CORNER)/model
endif
	$(PYTHON) -m pufir.tap_sizes --corner $(POLE_CORNER) $(if $(GBW),--gbw $(GBW)) \
	  --inputs $(or $(MODEL_RUN),build/tap_sizes/$(POLE_CORNER)/model/spec/model/$(POLE_CORNER))

# The input swing range, outside CI, into doc/swing_range.rst: DC compression of the line and tap 0
# at tt, ss and ff, the return loss against added pad capacitance, a switch's size for a halved
# termination ratio, and the lane at tt from half to twice the transmitter's swing.

swing-range: build/.deps
	$(PYTHON) -m pufir.swing_range

test: build/.deps
	$(PYTHON) -m pytest -q tests

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

signoff:
	signoff run signoff/pufir.toml

# Each block's shortest bench at the crossings of the specification's ranges, outside CI. A crossing
# that misses a row still lets the others run, and its log keeps signoff's exit status. The clock
# and des decks take the passive crossings through pufir.crossed_decks.
CROSSED_BENCHES = rl line delay summer tap slicer_func clock des
PASSIVE_BENCHES = $(filter-out clock des,$(CROSSED_BENCHES))
CROSSINGS = ss_cold:ss:temp=0 ff_hot_low:ff:temp=100:vdd=0.665 \
	ss_low_passives:ss:rscale=0.85:cscale=0.85 ff_high_passives:ff:rscale=1.15:cscale=1.15
JOBS ?= 4

crossed:
	mkdir -p build/crossed
	for crossing in $(CROSSINGS); do \
	  name=$${crossing%%:*}; rest=$${crossing#*:}; corner=$${rest%%:*}; \
	  at=$$(echo $${rest#*:} | tr ':' '\n' | sed 's/^/--at /' | tr '\n' ' '); \
	  case $$rest in *scale*) benches="$(PASSIVE_BENCHES)";; *) benches="$(CROSSED_BENCHES)";; esac; \
	  signoff sim signoff/pufir.toml $$benches --corner $$corner $$at -j $(JOBS) \
	    --out build/crossed/$$name > build/crossed/$$name.log 2>&1; \
	  echo "signoff sim exit status $$?" >> build/crossed/$$name.log; \
	done
	$(PYTHON) -m pufir.crossed_decks --jobs $(JOBS) > build/crossed/decks.log 2>&1; \
	  echo "crossed_decks exit status $$?" >> build/crossed/decks.log

# Every corner bench at tt, ss and ff with the specification's wire loads and with them doubled,
# outside CI, into doc/margins.rst. It took 33 minutes on 8 cores on commit 21c412e. AGAIN=lane runs only the
# named command benches again into the last run, after a change to them alone.
WIRE_JOBS ?= 8

wire-loads: build/.deps
	$(PYTHON) -m pufir.wire_loads --jobs $(WIRE_JOBS) $(if $(AGAIN),--again $(AGAIN))

channel-plot:
	$(PYTHON) -m pufir.channel --plot doc/channel.png

# datasheet plots: the lane at each corner, and the model's training at tt, margin scan and bathtub at every corner
plots: build/.deps
	for corner in tt ss ff; do \
	  signoff sim signoff/pufir.toml lane --corner $$corner --out build/lane_$$corner && \
	  $(PYTHON) -m pufir.plots eye build/lane_$$corner/spec/lane/$$corner doc/eye_$$corner.png || exit 1; \
	done
	signoff sim signoff/pufir.toml model --corner tt,ss,ff --out build/model
	$(PYTHON) -m pufir.plots training build/model/spec/model/tt doc/training_tt.png
	$(PYTHON) -m pufir.plots margin build/model/spec/model/tt build/model/spec/model/ss \
	  build/model/spec/model/ff doc/margin_scan.png
	$(PYTHON) -m pufir.plots bathtub build/model/spec/model/tt build/model/spec/model/ss \
	  build/model/spec/model/ff doc/bathtub.png

clean:
	rm -rf build
