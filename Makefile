# puctapline

PYTHON := .venv/bin/python
CORNER ?= typical
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
SIGNOFFS := $(patsubst signoff/%.toml,signoff-%,$(CONFIGS))

.PHONY: all size tap wake filter crossed robust test pytest signoff rtl plots clean gds extracted layout density model fit eye tb flow $(SIGNOFFS)

all: filter

$(PYTHON): requirements.txt
	python3 -m venv .venv
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $(PYTHON)

build/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

rtl: build/rtl/sequencer.vvp

# Verilog-A tap model
build/model/tap.osdi: model/tap.va
	mkdir -p build/model
	openvaf $< -o $@

model: build/model/tap.osdi

# drawn cells
DRAWN := $(filter gilbert dac,$(basename $(notdir $(wildcard layout/*.py))))

build/gds/%.gds: layout/%.py layout/kit.py layout/pcell.py $(PYTHON)
	mkdir -p build/gds
	$(PYTHON) layout/$*.py $@

gds: $(foreach cell,$(DRAWN),build/gds/$(cell).gds)

# extracted netlists with parallel MOS units folded, which the macro benches simulate
build/folded/%.spice: build/gds/%.gds layout/fold.py
	signoff extract signoff/$*.toml $*
	$(PYTHON) layout/fold.py build/extracted/$*.spice $@

extracted: $(foreach cell,$(DRAWN),build/folded/$(cell).spice)

# everything that the macro's configuration loads: the sequencer for d_cosim, the tap model and
# the extracted cells
MACRO := $(PYTHON) rtl model extracted

doc/%-layout.png: build/gds/%.gds layout/png.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/png.py -rd gds=$< -rd png=$@

layout: gds $(foreach cell,$(DRAWN),doc/$(cell)-layout.png)
	set -e; for cell in $(DRAWN); do signoff run signoff/$$cell.toml; done
	$(MAKE) --no-print-directory density

# every drawn branch's current against the kit's ratings, into doc/current-density.md; it fails
# when a branch is over its limit or can't be traced, so it runs every time
density: gds
	$(PYTHON) layout/currents.py $(foreach cell,$(DRAWN),build/gds/$(cell).gds) --out doc/current-density.md

size: $(PYTHON) extracted
	$(PYTHON) -m puctapline.sizing

# JOBS sets the number of ngspice runs at once, each on one thread (default: every core)
tap: $(MACRO)
	$(PYTHON) -m puctapline.tapsweep $(CORNER) $(if $(JOBS),--jobs $(JOBS))

wake: $(MACRO)
	signoff sim signoff/puctapline.toml wake --corner $(CORNER)

filter: $(MACRO)
	signoff sim signoff/puctapline.toml filter --corner $(CORNER)

# tap model fitted at CORNER, and the model's macro on the channel of tests/cases/CHANNEL.toml
CHANNEL ?= mmf5db

fit: $(MACRO)
	$(PYTHON) -m puctapline.model $(CORNER)

eye: $(MACRO)
	$(PYTHON) -m puctapline.eye --channel $(CHANNEL) --corner $(CORNER)

# crossed corners, once and outside CI; the record is doc/crossed-corners.md, and
# CROSSED=bench runs that bench again and keeps the record's other sections
crossed: $(MACRO)
	$(PYTHON) -m puctapline.crossed $(CROSSED)

# filter bench at typical over Gaussian channels of 2 to 9 dB, with fitted and seeded random codes,
# once and outside CI; the record is doc/robust.md, and JOBS sets the ngspice runs at once (default 2)
robust: $(MACRO)
	$(PYTHON) -m puctapline.robust $(if $(JOBS),--jobs $(JOBS))

# sequencer bench in Icarus, and the sequencer through the stock OpenROAD flow into build/flow
tb: $(PYTHON)
	$(PYTHON) -m puctapline.sequencerbench

flow: $(PYTHON)
	flow/run.sh

pytest: $(PYTHON)
	$(PYTHON) -m pytest -q tests

signoff: $(SIGNOFFS)

$(SIGNOFFS): signoff-%: $(MACRO)
	signoff run signoff/$*.toml

# Build first, one cell at a time, because the kit's PCells must be made one at a time; then the
# configurations run side by side, so that the drawn cells' own sign-off overlaps the macro's.
test: pytest
	$(MAKE) --no-print-directory rtl model extracted
	$(MAKE) --no-print-directory --output-sync=target -j 3 signoff

clean:
	rm -rf build

plots: $(PYTHON)
	$(PYTHON) -m puctapline.plots
