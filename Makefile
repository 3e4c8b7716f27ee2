PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

SOURCES := $(shell find guidra -name '*.py') pyproject.toml

RESISTOR_CELLS := fdota_rnet res_vocm res_bias res_cmdeg res_rz

space := $(subst ,, )
comma := ,

.PHONY: all views test check-layout check-resistors extract-fdota check-symmetry check-coupling check-antenna signoff \
	drift pictures pending clean

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

views: $(BUILD)/built

$(BUILD)/built: $(VENV)/installed $(SOURCES)
	$(PY) -m guidra build --out $(BUILD)
	$(PY) -m guidra build --ranges --out $(BUILD)/ranges
	touch $@

test: views
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory check-layout
	$(MAKE) --no-print-directory check-resistors
	$(MAKE) --no-print-directory check-symmetry check-coupling
	$(MAKE) --no-print-directory check-antenna

# the range cells of guidra/ranges.py too, which only this check and signoff/ranges.toml judge
check-layout: views
	$(PY) -m guidra.checks.layout $(BUILD)/pins
	$(PY) -m guidra.checks.layout $(BUILD)/ranges/pins --gds $(BUILD)/ranges/gds

# lvs does not compare resistor bodies, so their sizes are held against the schematic here
check-resistors: views
	signoff extract signoff/primitives.toml $(RESISTOR_CELLS) --to $(BUILD)/extracted
	$(PY) -m guidra.checks.resistors $(RESISTOR_CELLS) --schematic $(BUILD)/spice --extracted $(BUILD)/extracted

# the wiring that the top level adds to each differential pair of fdota and fdota_g10 and to each of
# its couplings, from each extraction less the extractions of its instances' own cells
FDOTA_CELLS = $(shell $(PY) -c 'import json; print(" ".join(sorted({i["cell"] for i in json.load(open("$(BUILD)/pins/fdota.json"))["instances"]})))')

extract-fdota: views
	signoff extract signoff/fdota.toml fdota fdota_rnet fdota_g10 --to $(BUILD)/extracted
	signoff extract signoff/primitives.toml $(FDOTA_CELLS) --to $(BUILD)/extracted

# primitives whose ports come in matched pairs, each held on its own couplings; those that fdota and
# fdota_g10 place are extracted by extract-fdota already
MATCHED_CELLS := pair_nlvt_in pair_nlvt_cm pair_plvt_cs pair_n_small pair_plvt mirror_n_tail mirror_p_load \
	mirror_p_cmfb fdota_rnet res_cmdeg cap_cc cap_4x4

check-symmetry: extract-fdota
	signoff extract signoff/primitives.toml $(filter-out $(FDOTA_CELLS) fdota_rnet,$(MATCHED_CELLS)) --to $(BUILD)/extracted
	$(PY) -m guidra.checks.symmetry fdota fdota_g10 $(MATCHED_CELLS) --extracted $(BUILD)/extracted --pins $(BUILD)/pins

# each input's coupling to the nets that move with the outputs, less what the instances hold inside
check-coupling: extract-fdota
	$(PY) -m guidra.checks.coupling fdota --extracted $(BUILD)/extracted --pins $(BUILD)/pins

# signoff has no antenna check, so the kit's Magic antenna rules are run here
check-antenna: views
	$(PY) -m guidra.checks.antenna $(BUILD)/gds/fdota.gds fdota $(BUILD)/gds/fdota_g10.gds fdota_g10 --runs $(BUILD)/antenna

# the three runs at once; each keeps its own log
signoff: views
	signoff run signoff/primitives.toml > $(BUILD)/signoff-primitives.txt 2>&1 & p=$$!; \
	signoff run signoff/ranges.toml --only drc,lvs,pex > $(BUILD)/signoff-ranges.txt 2>&1 & r=$$!; \
	signoff run signoff/fdota.toml > $(BUILD)/signoff-fdota.txt 2>&1; f=$$?; \
	wait $$p; q=$$?; wait $$r; s=$$?; \
	cat $(BUILD)/signoff-primitives.txt $(BUILD)/signoff-ranges.txt $(BUILD)/signoff-fdota.txt; \
	test $$q -eq 0 -a $$s -eq 0 -a $$f -eq 0

# stand-in for the resistor drift that ngspice leaves out, run outside CI: the rows that hang on
# resistor values at every hot and cold corner, on netlists with the bodies scaled for the
# temperature, and the same rows on the plain schematic for comparison. offset runs apart,
# because --samples would give every other bench its 40 samples as well
DRIFT_BENCHES := supply startup openloop loopdiff loopcm fullscale powerdown
DRIFT_CORNERS = $(shell $(PY) -c 'from guidra.bench import drift; print(" ".join(c.name for c in drift.drift_corners()))')
DRIFT_RUNS := $(BUILD)/signoff/drift

drift: views
	$(PY) -m guidra.bench.drift --out $(BUILD)/drift
	mkdir -p $(DRIFT_RUNS)
	signoff sim signoff/fdota.toml $(DRIFT_BENCHES) --schematic --samples 0 --corner $(subst $(space),$(comma),$(DRIFT_CORNERS)) \
		--out $(DRIFT_RUNS)/plain/nominal > $(DRIFT_RUNS)/plain-nominal.txt
	signoff sim signoff/fdota.toml offset --schematic --samples 40 --corner $(subst $(space),$(comma),$(DRIFT_CORNERS)) \
		--out $(DRIFT_RUNS)/plain/offset > $(DRIFT_RUNS)/plain-offset.txt
	for corner in $(DRIFT_CORNERS); do \
		signoff sim signoff/fdota_drift.toml $(DRIFT_BENCHES) --schematic --samples 0 --corner $$corner \
			-D netlists=$(BUILD)/drift/$$corner --out $(DRIFT_RUNS)/$$corner/nominal > $(DRIFT_RUNS)/$$corner-nominal.txt; \
		signoff sim signoff/fdota_drift.toml offset --schematic --samples 40 --corner $$corner \
			-D netlists=$(BUILD)/drift/$$corner --out $(DRIFT_RUNS)/$$corner/offset > $(DRIFT_RUNS)/$$corner-offset.txt; \
	done
	$(PY) -m guidra.bench.drift_table $(DRIFT_RUNS) > doc/drift_table.rst

# the floorplan pictures of doc/fdota.rst, instances as named boxes with the top-level wiring
pictures: views
	klayout -zz -r doc/pictures/floorplan.py -rd gds=$(BUILD)/gds/fdota.gds -rd out=doc/pictures/fdota.png
	klayout -zz -r doc/pictures/floorplan.py -rd gds=$(BUILD)/gds/fdota_g10.gds -rd out=doc/pictures/fdota_g10.png

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
