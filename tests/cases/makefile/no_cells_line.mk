PYTHON ?= python3
BUILD := build

.PHONY: views

views:
	for cell in $(CELLS); do echo $$cell; done
