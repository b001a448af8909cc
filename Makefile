# puctapline

PYTHON := .venv/bin/python
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all size tap wake filter test pytest signoff rtl plots clean

all: filter

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/sequencer.vvp

size: $(PYTHON)
	$(PYTHON) -m puctapline.sizing

tap: $(PYTHON) rtl
	$(PYTHON) -m puctapline.tapsweep $(CORNER)

wake: $(PYTHON) rtl
	signoff sim signoff/puctapline.toml wake --corner $(CORNER)

filter: $(PYTHON) rtl
	signoff sim signoff/puctapline.toml filter --corner $(CORNER)

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(PYTHON) rtl
	set -e; for config in $(CONFIGS); do signoff run $$config; done

test: pytest signoff

clean:
	rm -rf build

plots: $(PYTHON)
	$(PYTHON) -m puctapline.plots typical
