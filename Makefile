# UWB LNA

CONFIG   := signoff/lna.toml
BENCHES  := sparam noise supply headroom trim function
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

# KLayout's Python, or python3 when it has the klayout module
PYTHON_EXE ?= $(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3)

.PHONY: all packages layout layout-png tt trim plots crossings test signoff check clean

all: tt

# Install the Python packages that the benches and tests import
packages:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Draw the core from the kit's PCells into build/gds/lna_core.gds
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is unset and python3 has no klayout module"; exit 1; }
	$(KLAYOUT) $(PYTHON_EXE) layout/lna_core.py

# Picture of the drawn core for the documents
layout-png: layout
	$(KLAYOUT) $(PYTHON_EXE) doc/plot_layout.py

# Simulate every bench at the typical corner, no mismatch samples
tt: packages layout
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
plots: packages layout
	signoff sim $(CONFIG) sparam --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt --samples 0
	$(PYTHON) doc/plot_curves.py

# Every bench once at each crossing of the ranges that is not a corner (outside CI)
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/crossings/crossings.toml)
crossings: packages layout
	@mkdir -p build
	@rm -f build/crossings.log
	@failed=0; for corner in $(CROSSINGS); do \
		for bench in $(BENCHES); do \
			echo "== signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0" | tee -a build/crossings.log; \
			signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings.run 2>&1 \
				|| { echo "failed to run: $$bench at $$corner" | tee -a build/crossings.log; failed=1; }; \
			grep -E '^row|Error|error' build/crossings.run | tee -a build/crossings.log; \
		done; \
	done; exit $$failed

test: packages
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration
signoff: packages layout
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test signoff

clean:
	rm -rf build spec
