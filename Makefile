# pufir: receiver slice, model and benches

PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all lane model test signoff trim channel-plot clean

all: test

# lane at one corner, figures from the transistors
lane:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m pufir.lane

model:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m pufir.lane --model

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/pufir.toml

channel-plot:
	$(PYTHON) -m pufir.channel --plot doc/channel.png

clean:
	rm -rf build
