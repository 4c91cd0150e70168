# The library at tt, and the tests with the CI sample
PYTHON ?= python3
VENV := build/venv
BIN := $(VENV)/bin

.PHONY: library test extract

$(BIN)/wisket: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

extract:
	signoff extract signoff/wisket.toml

library: $(BIN)/wisket extract
	$(BIN)/wisket kit
	$(BIN)/wisket characterize --corner tt

test: $(BIN)/wisket extract
	$(BIN)/python -m pytest -q
	$(BIN)/wisket check nets
	rm -rf build/sample
	$(BIN)/wisket characterize --corner tt --sample-only --grids lib/wisket_tt.lib --lib-dir build/lib --kept build/sample
	$(BIN)/wisket map --lib build/lib/sample/wisket_tt_sg13g2_dfrbp_1.lib --lib lib/wisket_tt.lib
