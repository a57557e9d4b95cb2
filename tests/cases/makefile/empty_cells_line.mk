PYTHON ?= python3
CELLS :=
BUILD := build
