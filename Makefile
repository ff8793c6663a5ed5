# UWB LNA

CONFIG   := signoff/lna.toml
ANALOG   := sparam noise supply headroom trim function
BENCHES  := $(ANALOG) model logic flow
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON   ?= python3
# The kit's PCell library writes and deletes files of fixed names in the temporary
# folder, so two builds at once (the sign-off's fault copies) each take their own.
KLAYOUT  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$(CURDIR)/build/tmp

# KLayout's Python, or python3 when it has the klayout module
PYTHON_EXE ?= $(shell python3 -c 'import klayout.db' >/dev/null 2>&1 && echo python3)

.PHONY: all packages layout layout-png rules rtl flow iip3 yield zin tt trim plots crossings test signoff check clean

all: tt

# Install the Python packages that the benches and tests import
packages:
	@$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# Draw the core from the kit's PCells into build/gds/lna_core.gds. layout/lna_core.py places
# the blocks drawn by layout/lna_amp.py, lna_mirror.py and lna_dac.py (helpers in layout/drawing.py).
layout:
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is unset and python3 has no klayout module"; exit 1; }
	mkdir -p build/tmp
	$(KLAYOUT) $(PYTHON_EXE) layout/lna_core.py

# LU.b and M1.f to M5.f on the drawn core, measured as the kit's rule text reads
rules: packages layout
	$(PYTHON) meas/layout_rules.py build/gds/lna_core.gds --top lna_core

# Trim register: Icarus image, and a netlist of kit standard cells for the benches
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
TYP_LIB  := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
rtl: build/lna_ctrl.vvp build/lna_ctrl.sp

build/lna_ctrl.vvp: rtl/lna_ctrl.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

build/lna_ctrl.v: rtl/lna_ctrl.sv
	@mkdir -p build
	TMPDIR=/tmp yosys -q -p "read_slang $<; synth -top lna_ctrl -flatten; dfflibmap -liberty $(TYP_LIB); \
		abc -liberty $(TYP_LIB); hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
		opt_clean -purge; write_verilog -noattr -noexpr $@"

build/lna_ctrl.sp: build/lna_ctrl.v rtl/cells_to_spice.py
	$(PYTHON) rtl/cells_to_spice.py $< $(STDCELL)/spice/sg13g2_stdcell.spice $@

# Trim register through the stock OpenROAD flow, into build/flow
flow:
	bash flow/run.sh

# Two-tone IIP3 at 6 GHz on the typical corner, for the datasheet (outside CI)
iip3: packages layout rtl
	signoff sim signoff/records/records.toml iip3 --corner tt --samples 0 --out build/records/iip3

# Trim yield on 100 fixed-seed mismatch samples at both reference extremes (outside CI)
yield: packages layout rtl
	signoff sim signoff/records/records.toml yield --samples 100 --out build/records/yield
	$(PYTHON) meas/yield_summary.py build/records/yield/spec/yield --samples 100 --output build/records/yield.md

# Input impedance at lg with Lg and L2 taken out, at three corners (outside CI)
zin: packages layout rtl
	signoff sim signoff/records/records.toml zin --corner tt,slow_hot,fast_cold --samples 0 --out build/records/zin

# Picture of the drawn core for the documents
layout-png: layout
	$(KLAYOUT) $(PYTHON_EXE) doc/plot_layout.py

# Simulate every bench at the typical corner, no mismatch samples
tt: packages layout rtl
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

# Datasheet curves from runs at the five corners
plots: packages layout rtl
	signoff sim $(CONFIG) sparam noise --corner tt,slow_hot,slow_cold,fast_cold,fast_hot --samples 0 --out build/plots/rf
	signoff sim signoff/records/records.toml codes --corner tt --out build/plots/codes
	$(PYTHON) doc/plot_curves.py

# Every bench once at each crossing of the ranges that is not a corner (outside CI)
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' signoff/crossings/crossings.toml)
crossings: packages layout rtl
	@mkdir -p build
	@rm -f build/crossings.log
	@failed=0; for corner in $(CROSSINGS); do \
		for bench in $(ANALOG); do \
			echo "== signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0" | tee -a build/crossings.log; \
			signoff sim signoff/crossings/crossings.toml $$bench --corner $$corner --samples 0 > build/crossings.run 2>&1 \
				|| { echo "failed to run: $$bench at $$corner" | tee -a build/crossings.log; failed=1; }; \
			grep -E '^row|Error|error' build/crossings.run | tee -a build/crossings.log; \
		done; \
	done; exit $$failed

test: packages
	$(PYTHON) -m pytest -q tests

# Whole sign-off of every configuration
signoff: packages layout rtl
	@cat signoff/pending
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

check: test rules signoff

clean:
	rm -rf build spec
