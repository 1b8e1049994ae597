# dapcdc build and checks

PYTHON ?= python3
IVERILOG ?= iverilog
SIGNOFF ?= signoff

SEQ_SOURCES = rtl/dapcdc_seq.sv
COSIM = build/sim/dapcdc_seq_cosim.vvp

.PHONY: all rtl test signoff check convert clean

all: rtl

rtl: $(COSIM)

$(COSIM): tb/dapcdc_seq_cosim.sv $(SEQ_SOURCES)
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s dapcdc_seq_cosim $^

test: all
	$(PYTHON) -m pytest -q

CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: all
	@for config in $(CONFIGS); do \
	    echo "== $(SIGNOFF) run $$config"; \
	    $(SIGNOFF) run $$config || exit 1; \
	done

check: test
	@echo "== signoff/pending"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

convert: all
	$(SIGNOFF) sim signoff/dapcdc.toml convert --corner tt

clean:
	rm -rf build
