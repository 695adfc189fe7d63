# pavelint: build, check and sign off the pv_ library.
#   make        install what is needed, build every cell, run pavelint check and sign-off
#   make test   the same set-up, then the whole pytest suite (real tools, no mocks)
PY      ?= python3
CELLS   ?= cells
BUILD   ?= build
export PYTHONPATH := $(CURDIR)

.PHONY: all deps check signoff arith char functional blocks test clean

all: deps check signoff arith char functional blocks

deps:
	@$(PY) -m pip install -q -e . pytest numpy matplotlib klayout 2>&1 | grep -v "Running pip as the 'root'" || true
	@for t in magic netgen klayout ngspice openroad sta yosys; do \
	  command -v $$t >/dev/null || { echo "missing tool on PATH: $$t"; exit 1; }; done
	@test -n "$$PDK_ROOT" || { echo "PDK_ROOT is not set"; exit 1; }

check:
	$(PY) -m pavelint check $(CELLS) --build $(BUILD)

signoff:
	$(PY) -m pavelint signoff $(CELLS) --build $(BUILD)

arith:
	$(PY) -m pavelint.arith.report

char: deps check
	$(PY) -m pavelint.char.run

functional: deps check
	$(PY) -m pavelint.char.functional

blocks: deps check
	$(PY) -m flow.blocks

test: deps check
	$(PY) -m pytest -q tests

clean:
	rm -rf $(BUILD)
