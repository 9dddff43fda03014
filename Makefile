# pufir: receiver slice, model and benches

PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all lane lane-behavioural model test signoff channel-plot clean

all: test

# lane at one corner, figures from the transistors
lane: build/.deps
	signoff sim signoff/pufir.toml lane --corner $(CORNER)

# the same script on the stand-ins in tests/behavioural
lane-behavioural: build/.deps
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m pufir.lane --behavioural

model: build/.deps
	signoff sim signoff/pufir.toml model --corner $(CORNER)

test: build/.deps
	$(PYTHON) -m pytest -q tests

build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

signoff:
	signoff run signoff/pufir.toml

channel-plot:
	$(PYTHON) -m pufir.channel --plot doc/channel.png

clean:
	rm -rf build
