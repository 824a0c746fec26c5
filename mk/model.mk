# Phase-domain model, its bench and its tests

VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python3

.PHONY: model test-model venv

TESTS += test-model

# Virtual environment with the model's packages
venv: $(VENV)/.installed

$(VENV)/.installed: model/requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r model/requirements.txt
	touch $@

test-model: venv
	@echo "test-model: python unittest of model/"
	$(PYTHON) -B -m unittest discover -s model/tests -t . -v

# Block measurements and the model at one corner
model: logic venv
	signoff sim $(CONFIG) model --corner $(CORNER)

# Tap and flop clock crossings inside calibration decks, such as
# make capture-probe PROCESS=ff SEGMENTS="1 6"
PROCESS ?= tt
SEGMENTS ?= 1 4

.PHONY: capture-probe

capture-probe:
	tclsh scripts/capture_probe.tcl --corner $(PROCESS) --segments "$(SEGMENTS)" --dir $(BUILD)/capture_probe/$(PROCESS)
