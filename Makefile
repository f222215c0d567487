# ============================================================================
# Makefile                          CENSA builds, benches and tests
# ============================================================================

PYTHON  ?= python3
CORNER  ?= typical
RUNS    ?= build/runs

.PHONY: all install test loop ring swap signoff crossings plots clean

all: install

# ----------------------------------------------------------------------------
# Package
# ----------------------------------------------------------------------------

install: build/.installed

build/.installed: pyproject.toml $(wildcard model/censa/*.py)
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	@mkdir -p build && touch $@

test: install
	$(PYTHON) -m pytest -q

# ----------------------------------------------------------------------------
# Benches by hand
# ----------------------------------------------------------------------------

loop: install
	$(PYTHON) -m censa.loop_bench --corner $(CORNER) --dir $(RUNS)/loop/$(CORNER)

ring: install
	$(PYTHON) -m censa.ring_bench --corner $(CORNER) --dir $(RUNS)/ring/$(CORNER)

swap: install
	$(PYTHON) -m censa.swap --corner $(CORNER) --dir $(RUNS)/swap/$(CORNER)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: install
	signoff run signoff/censa.toml

clean:
	rm -rf build spec
