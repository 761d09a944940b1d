# Alkeep: `make build` installs and builds everything; `make test` runs the tests.
PYTHON  ?= python3.11
VENV    := .venv
BIN     := $(VENV)/bin
ALKEEP  := $(BIN)/alkeep
JOBS    ?= $(shell nproc)
TEST_JOBS ?= 2

.PHONY: build venv cells test corners clean

build: venv cells

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install -q --upgrade pip
	$(BIN)/pip install -q -e .
	touch $@

cells: venv
	$(ALKEEP) cells build --jobs $(JOBS)

test: venv
	$(BIN)/python -m pytest -q -x -n $(TEST_JOBS) --dist loadfile --durations=30 tests

corners: venv
	$(ALKEEP) corners

clean:
	rm -rf build
