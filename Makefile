PYTHON ?= python3
SIGNOFF ?= signoff
GDS = build/layout/vco_core.gds

.DELETE_ON_ERROR:

.PHONY: typical test deps pytest signoff cases corners current-sweep

# The whole oscillator at typical: frequency, tank and buffer amplitude, supply current
typical: deps $(GDS)
	$(SIGNOFF) sim signoff/vco.toml osc --corner tt --samples 0

test: deps pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

# Both runs always go ahead, so that CI sees each verdict
signoff:
	mkdir -p build
	$(SIGNOFF) run signoff/vco.toml 2>&1 | tee build/signoff_vco.log
	$(SIGNOFF) run signoff/core.toml 2>&1 | tee build/signoff_core.log

# Python packages that the measurement code imports; ngspice and signoff come with the machine
deps:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy scipy pytest

cases:
	$(PYTHON) tests/cases/make_cases.py
	$(PYTHON) tests/cases/make_layout_cases.py
	$(PYTHON) tests/cases/make_bandsel_cases.py

# SWEEPS OUTSIDE CI
# Each writes its figures under build/corners and a generated record into doc/.
RANGE = $(shell $(PYTHON) sweeps/make_range.py --names)
JOBS ?= 4

# signoff sim exits 1 on a missed row, which a sweep over the whole range expects. sweeps/report.py judges
# the figures, and a run that left none fails there.
corners: deps $(GDS)
	$(PYTHON) sweeps/make_range.py
	$(SIGNOFF) sim -j $(JOBS) sweeps/range.toml osc --corner $(RANGE) --samples 0 --out build/corners/osc || test $$? -eq 1
	$(SIGNOFF) sim -j $(JOBS) sweeps/range.toml tune --corner $(RANGE) --samples 0 --out build/corners/tune || test $$? -eq 1
	$(SIGNOFF) sim -j $(JOBS) signoff/vco.toml osc --corner tt --samples 50 --seed 1 --out build/corners/mismatch || test $$? -eq 1
	$(SIGNOFF) sim -j $(JOBS) sweeps/range.toml startup startup_half_mv startup_double_mv startup_half_step --corner ss_cold --samples 0 --out build/corners/startup || test $$? -eq 1
	$(PYTHON) sweeps/report.py corners build/corners $(RANGE) $$(git rev-parse --short HEAD)

current-sweep: deps $(GDS)
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(SIGNOFF) sim -j $(JOBS) signoff/vco.toml pn --corner tt,ss_hot --at ibias=35e-6,40e-6,45e-6,50e-6,55e-6 --out build/corners/current
	$(PYTHON) sweeps/report.py current build/corners doc/amplitude_current.png

# DRAWN CORE
MAGIC_RC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: layout extract layout-png

# Always drawn afresh, because a planted layout fault patches the script in a copy whose build folder may look newer
layout:
	rm -rf build/layout
	$(MAKE) $(GDS)
	$(MAKE) rules
	$(PYTHON_EXE) layout/core_figures.py $(GDS) --out build/layout/core_figures.txt

$(GDS): layout/vco_core.tcl layout/resistor_layers.py
	rm -rf build/layout && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/vco_core.tcl </dev/null > build/layout/magic.log 2>&1
	test -s build/layout/vco_core.gds && test -s build/layout/vco_core.mag
	$(PYTHON_EXE) layout/resistor_layers.py $@

extract: $(GDS)
	$(SIGNOFF) extract signoff/core.toml vco_core
	$(PYTHON) layout/extracted_caps.py build/extracted/vco_core.spice

layout-png:
	klayout -zz -r layout/plot.py -rd gds=build/layout/vco_core.gds -rd png=doc/vco_core_layout.png

# LU.b and wide-line spacing measured by the project's own script on the drawn core
.PHONY: rules
rules:
	$(PYTHON_EXE) layout/kit_rules.py build/layout/vco_core.gds

# Gate capacitance of one pair half in four forms (design notes, layout moved the band)
.PHONY: pair-cgg
pair-cgg:
	rm -rf build/pair_cgg && mkdir -p build/pair_cgg
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/pair_cgg/
	cd build/pair_cgg && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/pair_cgg.sp > pair_cgg.log 2>&1
	grep -E '^[a-z]+_ff = ' build/pair_cgg/pair_cgg.log

# Switch on-resistance and plate pull-up of one bank unit at the CI corners (drawn-core note, wire resistance)
.PHONY: bank-unit-ohms
bank-unit-ohms:
	rm -rf build/bank_unit_ohms && mkdir -p build/bank_unit_ohms
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bank_unit_ohms/
	for corner in "tt tt 1.2 27" "ss_cold ss 1.08 -40" "ss_hot ss 1.08 85" "ff_hot ff 1.32 85"; do \
	  set -- $$corner; \
	  printf '.lib cornerMOSlv.lib mos_%s\n.param vdd=%s\n.temp %s\n' $$2 $$3 $$4 > build/bank_unit_ohms/corner.inc; \
	  (cd build/bank_unit_ohms && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/bank_unit_ohms.sp > $$1.log 2>&1) || exit 1; \
	  grep -E '^(switch_ohm|pullup_mohm) = ' build/bank_unit_ohms/$$1.log | sed "s/^/$$1 /" | grep . || exit 1; \
	done

# Tail noise of the bias block at 1 MHz, against the MIM gate filter of commit e645844 (design notes, gate filter)
MIM_FILTER = e645844
CORNER_LIBS = $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
.PHONY: gate-filter-noise
gate-filter-noise:
	rm -rf build/gate_filter_noise && mkdir -p build/gate_filter_noise
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/gate_filter_noise/
	git show $(MIM_FILTER):ip/vco_bias.sp > build/gate_filter_noise/mim.sp
	cp ip/vco_bias.sp build/gate_filter_noise/mos.sp
	for corner in "tt tt typ 1.2 27 50e-6" "ss_cold ss wcs 1.08 -40 45e-6" "ss_hot ss wcs 1.08 85 45e-6" "ff_hot ff bcs 1.32 85 55e-6"; do \
	  set -- $$corner; \
	  printf '.lib $(CORNER_LIBS)/cornerMOSlv.lib mos_%s\n.lib $(CORNER_LIBS)/cornerRES.lib res_%s\n.lib $(CORNER_LIBS)/cornerCAP.lib cap_%s\n.param vdd=%s ibias=%s\n.temp %s\n.option reltol=1e-4\n' \
	    $$2 $$3 $$3 $$4 $$6 $$5 > build/gate_filter_noise/corner.inc; \
	  for form in mim mos; do \
	    cp build/gate_filter_noise/$$form.sp build/gate_filter_noise/bias.sp; \
	    (cd build/gate_filter_noise && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/bias_noise.sp > $$1_$$form.log 2>&1) || exit 1; \
	    grep -E '^tail_(noise_pa|excess_pct) = ' build/gate_filter_noise/$$1_$$form.log | sed "s/^/$$1 $$form /" | grep . || exit 1; \
	  done; \
	  grep -h '^tail_noise_pa = ' build/gate_filter_noise/$$1_mim.log build/gate_filter_noise/$$1_mos.log \
	    | awk -v corner=$$1 '{ value[NR] = $$3 } END { printf "%s mos_over_mim_db = %.3f\n", corner, 20 * log(value[2] / value[1]) / log(10) }'; \
	done

# MOS capacitor forms for the gate filter at the CI corners, gate at the filter node's voltage from the gate_filter
# bench (design notes, gate filter)
.PHONY: moscap
moscap:
	rm -rf build/moscap && mkdir -p build/moscap
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/moscap/
	for corner in "tt tt 1.2 27 0.377" "ss_cold ss 1.08 -40 0.462" "ss_hot ss 1.08 85 0.392" "ff_hot ff 1.32 85 0.299"; do \
	  set -- $$corner; \
	  printf '.lib $(CORNER_LIBS)/cornerMOSlv.lib mos_%s\n.param vdd=%s vgate=%s\n.temp %s\n' $$2 $$3 $$5 $$4 > build/moscap/corner.inc; \
	  (cd build/moscap && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/moscap.sp > $$1.log 2>&1) || exit 1; \
	  grep -E '^(density|leak|series)_[a-z0-9_]+ = ' build/moscap/$$1.log | sed "s/^/$$1 /" | grep . || exit 1; \
	done

# BEHAVIOURAL MODEL
.PHONY: model

# The model bench at the CI corners, whose fitted parameters are then kept in tests/cases
model: deps $(GDS)
	$(SIGNOFF) sim -j $(JOBS) signoff/vco.toml model --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/model
	$(PYTHON) tests/cases/make_model_cases.py build/model $$(git describe --always --dirty) tt ss_cold ss_hot ff_hot
	$(PYTHON) tests/cases/make_bandsel_cases.py

# DATASHEET
# The signoff runs are made only where their tables are missing, never because the GDS is newer
.PHONY: datasheet

datasheet: deps build/signoff/vco/spec/values.csv build/signoff/core/spec/values.csv build/layout/core_figures.txt
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m brisktank.datasheet

build/signoff/%/spec/values.csv: | $(GDS)
	$(SIGNOFF) run signoff/$*.toml

build/layout/core_figures.txt: $(GDS) layout/core_figures.py
	$(PYTHON_EXE) layout/core_figures.py $(GDS) --out $@
