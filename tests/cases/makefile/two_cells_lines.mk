CELLS := th22_1
PYTHON ?= python3
CELLS := th33_1
