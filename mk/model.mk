# Phase-domain model, its bench and its tests

PYTHON ?= python3

.PHONY: model test-model

TESTS += test-model

test-model:
	@echo "test-model: python unittest of model/"
	$(PYTHON) -B -m unittest discover -s model/tests -t . -v

# Block measurements and the model at one corner
model: logic
	signoff sim $(CONFIG) model --corner $(CORNER)
