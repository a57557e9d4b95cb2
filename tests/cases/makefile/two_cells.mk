CELLS := th22_1 th33_1
PYTHON ?= python3
BUILD := build

.PHONY: views

views:
	for cell in $(CELLS); do echo $$cell; done
