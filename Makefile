# pufir: receiver slice, model and benches

PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all lane lane-behavioural model test signoff channel-plot plots clean logic logic-synth frontend-cases

all: test

# lane at one corner, figures from the transistors
lane: build/.deps
	signoff sim signoff/pufir.toml lane --corner $(CORNER)

# the same script on the stand-ins in tests/behavioural
lane-behavioural: build/.deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m pufir.lane --behavioural

model: build/.deps
	signoff sim signoff/pufir.toml model --corner $(CORNER)

# logic: synthesis check, then the self-checking bench in Icarus around the model
logic: build/.deps logic-synth
	$(PYTHON) -m pufir.logic_bench

logic-synth:
	mkdir -p build
	yosys -q -p "read_slang rtl/*.sv; synth -top pufir_logic; stat" -l build/logic_synth.log

# front-end cases for the logic bench, from the block decks at tt, ss and ff (a few minutes)
frontend-cases: build/.deps
	$(PYTHON) generators/frontend_cases.py

test: build/.deps
	$(PYTHON) -m pytest -q tests

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

signoff:
	signoff run signoff/pufir.toml

channel-plot:
	$(PYTHON) -m pufir.channel --plot doc/channel.png

# datasheet plots: the lane at each corner and the model's training at tt, each run in its own folder
plots: build/.deps
	for corner in tt ss ff; do \
	  signoff sim signoff/pufir.toml lane --corner $$corner --out build/lane_$$corner && \
	  $(PYTHON) -m pufir.plots eye build/lane_$$corner/spec/lane/$$corner doc/eye_$$corner.png || exit 1; \
	done
	signoff sim signoff/pufir.toml model --corner tt --out build/model_tt
	$(PYTHON) -m pufir.plots training build/model_tt/spec/model/tt doc/training_tt.png

clean:
	rm -rf build
