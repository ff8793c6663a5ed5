# UWB LNA

CONFIG   := signoff/lna.toml
BENCHES  := sparam noise supply trim function
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3

.PHONY: all packages tt trim plots test signoff check clean

all: tt

# Install the Python packages that the benches and tests import
packages:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Simulate every bench at the typical corner, no mismatch samples
tt: packages
	@for bench in $(BENCHES); do \
		echo "== $$bench at tt"; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done
	@echo "== rows at tt (schematic)"
	@head -n 2 build/signoff/lna.sim.sparam/spec/table.md
	@for bench in $(BENCHES); do \
		tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md | grep -v "not measured"; \
	done

# Production trim at 27 C on the typical corner
trim: packages
	$(PYTHON) meas/trim.py

# Datasheet curves from the typical-corner runs
plots: packages
	signoff sim $(CONFIG) sparam --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt --samples 0
	$(PYTHON) doc/plot_curves.py

test: packages
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration
signoff: packages
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build spec
