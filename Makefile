# dapcdc build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

PDK_ROOT ?= /opt/pdk
KIT = $(PDK_ROOT)/ihp-sg13g2

SEQ_SOURCES = rtl/dapcdc_seq.sv
COSIM = build/sim/dapcdc_seq_cosim.vvp
BENCH_CTL = build/sim/dapcdc_bench_ctl.vvp
MODEL_SOURCES = model/dapcdc_pm.sv
MODEL_BENCH = build/sim/dapcdc_model_tb.vvp

.PHONY: all rtl test signoff check convert flow clean droop-leakage reference-noise crossed mixed mismatch long-conversion linearity parts

all: rtl

rtl: $(COSIM) $(BENCH_CTL) $(MODEL_BENCH)

$(COSIM): tb/dapcdc_seq_cosim.sv $(SEQ_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s dapcdc_seq_cosim $^

$(MODEL_BENCH): tb/dapcdc_model_tb.sv $(SEQ_SOURCES) $(MODEL_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s dapcdc_model_tb $^

$(BENCH_CTL): tb/dapcdc_bench_ctl.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s dapcdc_bench_ctl $^

test: all
	$(PYTHON) -m pytest -q

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all layout
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

check: test
	@echo "== signoff/pending"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff
	@$(MAKE) --no-print-directory missed-cases

# sensor cases that the model missed in the last sign-off run (tests/cases)
MISSED = $(wildcard build/signoff/dapcdc/spec/cases/*/cases_missed.txt)

.PHONY: missed-cases
missed-cases:
	@echo "== sensor cases missed through the model ($(words $(MISSED)) corners run)"
	@test -n "$(MISSED)" || { echo "no sensor case results in build/signoff/dapcdc" >&2; exit 1; }
	@cat $(MISSED)

convert: all layout
	$(SIGNOFF) sim signoff/dapcdc.toml convert --corner tt

# sequencer through the stock OpenROAD flow, then its four figures
flow:
	bash flow/run.sh build/flow

# drawn blocks, one script a block; the kit's PCells need the Python that
# carries the klayout module
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
LAYOUT_SCRIPTS = $(wildcard layout/dapcdc_*.py)
LAYOUT_CELLS = $(notdir $(LAYOUT_SCRIPTS:.py=))

.PHONY: layout layout-png

layout:
	mkdir -p build/gds
	@for cell in $(LAYOUT_CELLS); do \
	    echo "$(LAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds"; \
	    $(LAYOUT_PYTHON) layout/$$cell.py build/gds/$$cell.gds || exit 1; \
	done

layout-png: layout
	@for cell in $(LAYOUT_CELLS); do \
	    $(LAYOUT_PYTHON) layout/picture.py build/gds/$$cell.gds doc/$${cell}_layout.png || exit 1; \
	done

clean:
	rm -rf build

# kit models and cells for the decks that run outside sign-off
build/diag/.spiceinit:
	mkdir -p build/diag
	printf 'set num_threads=1\nset ng_nomodcheck\nsetcs sourcepath = ( $$sourcepath %s %s )\n' \
	    $(KIT)/libs.tech/ngspice/models $(KIT)/libs.ref/sg13g2_stdcell/spice > build/diag/.spiceinit
	for model in psp103 psp103_nqs r3_cmc mosvar; do \
	    echo "osdi $(KIT)/libs.tech/ngspice/osdi/$$model.osdi" >> build/diag/.spiceinit; \
	done

# hold-node leakage by device, schematic at the fast corner
droop-leakage: build/diag/.spiceinit
	cp benches/droop_leakage.sp build/diag/
	cd build/diag && ngspice -b droop_leakage.sp | tee droop_leakage.log | grep -E '_pa =|_uv ='

# reference noise frozen at a resample, schematic at the slow corner
reference-noise: build/diag/.spiceinit
	cp benches/isrc_noise.sp build/diag/
	cd build/diag && ngspice -b isrc_noise.sp > isrc_noise.log 2>&1 || (tail -20 isrc_noise.log; exit 1)
	cd build/diag && env PYTHONPATH=$(CURDIR)/python $(PYTHON) -m dapcdc.frozen isrc_noise.dat

# records outside CI (records/dapcdc_records.toml); each run has its own folder
RECORDS = records/dapcdc_records.toml
JOBS ?= 4
CROSSED = slow_cold_high fast_hot_low slow_fast_passives fast_slow_passives sf fs
SHORT_BENCHES = trim droop margins stability startup comparator single
# the mixed processes at both ends of temperature and supply (design review E1)
MIXED = fs_cold_low fs_cold_high fs_hot_low fs_hot_high sf_cold_low sf_cold_high sf_hot_low sf_hot_high

define record
	@mkdir -p build/records
	@printf '%s\n' $(1) | xargs -P $(JOBS) -I{} sh -c \
	    '$(SIGNOFF) sim $(RECORDS) $$(echo {} | cut -d: -f1) --corner $$(echo {} | cut -d: -f2) \
	     $(2) --out build/records/$$(echo {} | tr : _) > build/records/$$(echo {} | tr : _).log 2>&1; \
	     tail -n 12 build/records/$$(echo {} | tr : _).log | grep -E "^row|^[a-z]+ [a-z_]+:"'
endef

crossed: all layout
	$(call record,$(foreach c,$(CROSSED),$(foreach b,$(SHORT_BENCHES),$(b):$(c))),--samples 0)
	$(MAKE) --no-print-directory mixed

mixed: all layout
	$(call record,$(foreach c,$(MIXED),single:$(c) comparator:$(c)),--samples 0)

mismatch: all layout
	$(call record,trim:slow trim:fast single:slow single:fs_cold,)

long-conversion: all layout
	$(call record,long:fast,)

# one conversion through the sequencer at N = 8 (two parts a phase), tt
parts: all layout
	$(call record,parts:tt,--at nsel=2)

# the model's linearity at N = 64, tt, for the datasheet's INL plot
linearity: all layout
	$(call record,linearity:tt,)
	mkdir -p $(dir $(LINEARITY))
	cp build/records/linearity_tt/spec/linearity/tt/linearity.csv $(LINEARITY)

# datasheet: the results table from the last sign-off run, and its plots
.PHONY: datasheet plots

# SIGNOFF_TREE is the tree that ran signoff, such as a CI clone, whose
# configurations and pending list go with its values
SIGNOFF_TREE ?= .
DATASHEET_RUN ?= signoff run on $(shell git -C $(SIGNOFF_TREE) rev-parse --short HEAD)

datasheet:
	env PYTHONPATH=python $(PYTHON) -m dapcdc.datasheet --root $(SIGNOFF_TREE) \
	    --run "$(DATASHEET_RUN)" --out doc/datasheet_results.rst

# The plots' runs stay in build/plots, each named with its command and tree in
# NAME.run; remove that file to run it again. The inl run is two long decks.
PLOTS = build/plots
LINEARITY ?= build/model/linearity.csv
TREE = git rev-parse --short HEAD; git diff-index --quiet HEAD -- || echo "with uncommitted changes"

define plot_run
	@mkdir -p $(PLOTS)
	@rm -rf $(PLOTS)/$(1) $(PLOTS)/$(1).run
	(echo "signoff sim $(2) on"; $(TREE)) | paste -sd' ' > $(PLOTS)/$(1).run.new
	$(SIGNOFF) sim -j 1 $(2) --out $(PLOTS)/$(1) > $(PLOTS)/$(1).log 2>&1 \
	    || (tail -20 $(PLOTS)/$(1).log; exit 1)
	mv $(PLOTS)/$(1).run.new $(PLOTS)/$(1).run
endef

comma = ,

$(PLOTS)/waves.run: | $(COSIM) layout
	$(call plot_run,waves,$(RECORDS) waves --corner tt)

$(PLOTS)/trim.run: | layout
	$(call plot_run,trim,$(RECORDS) trim --corner tt$(comma)slow$(comma)fast --samples 0)

$(PLOTS)/inl.run: | $(BENCH_CTL) layout
	$(call plot_run,inl,signoff/dapcdc.toml inl --corner tt --at vdd=1.08$(comma)1.32)

PLOT = env PYTHONPATH=python $(PYTHON) -m dapcdc.plots

doc/dapcdc_conversion.png: $(PLOTS)/waves.run python/dapcdc/plots.py
	$(PLOT) conversion $(PLOTS)/waves $@

doc/dapcdc_trim.png: $(PLOTS)/trim.run python/dapcdc/plots.py
	$(PLOT) trim $(PLOTS)/trim $@

# plots.py stops with a message while the model's file is missing
doc/dapcdc_inl.png: $(PLOTS)/inl.run $(wildcard $(LINEARITY)) python/dapcdc/plots.py
	$(PLOT) inl $(PLOTS)/inl $(LINEARITY) $@

plots: doc/dapcdc_conversion.png doc/dapcdc_trim.png doc/dapcdc_inl.png
