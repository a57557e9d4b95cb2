PYTHON ?= python3
BUILD := build
CELLS := th22_1, th33_1
