PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

SOURCES := $(shell find guidra -name '*.py') pyproject.toml

RESISTOR_CELLS := fdota_rnet res_vocm res_bias res_cmdeg res_rz

.PHONY: all views test check-layout check-resistors signoff pending clean

all: views

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

views: $(BUILD)/built

$(BUILD)/built: $(VENV)/installed $(SOURCES)
	$(PY) -m guidra build --out $(BUILD)
	touch $@

test: views
	$(PY) -m pytest -q
	$(MAKE) --no-print-directory check-layout
	$(MAKE) --no-print-directory check-resistors

check-layout: views
	$(PY) -m guidra.checks.layout $(BUILD)/pins

# lvs does not compare resistor bodies, so their sizes are held against the schematic here
check-resistors: views
	signoff extract signoff/primitives.toml $(RESISTOR_CELLS) --to $(BUILD)/extracted
	$(PY) -m guidra.checks.resistors $(RESISTOR_CELLS) --schematic $(BUILD)/spice --extracted $(BUILD)/extracted

# both runs at once; each keeps its own log
signoff: views
	signoff run signoff/primitives.toml > $(BUILD)/signoff-primitives.txt 2>&1 & p=$$!; \
	signoff run signoff/fdota.toml > $(BUILD)/signoff-fdota.txt 2>&1; f=$$?; \
	wait $$p; q=$$?; \
	cat $(BUILD)/signoff-primitives.txt $(BUILD)/signoff-fdota.txt; \
	test $$q -eq 0 -a $$f -eq 0

pending:
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
