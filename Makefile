SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DELETE_ON_ERROR:

.PHONY: all rtl layout picture test unit logic signoff receiver pending walk-cap walk-trimmed crossed clean

all: rtl

# LOGIC BUILDS
build/lm_trim.vvp: rtl/lm_trim.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

rtl: build/lm_trim.vvp

# LAYOUT
MAGIC ?= magic
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

build/%.gds: layout/%.tcl
	mkdir -p build
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) $< > build/$*.magic.log 2>&1
	grep -q "^drc_errors = 0$$" build/$*.magic.log

layout: build/lm_pa1.gds build/lm_tia.gds

doc/%.png: build/%.gds layout/png.py
	$(PYTHON_EXE) layout/png.py $< $@

picture: doc/lm_pa1.png doc/lm_tia.png

# TESTS
unit:
	$(PYTHON) -m pytest -q tests

logic: build/lm_trim_tb.vvp
	vvp -n build/lm_trim_tb.vvp

build/lm_trim_tb.vvp: rtl/lm_trim.sv tests/lm_trim_tb.sv
	mkdir -p build
	iverilog -g2012 -Wall -o $@ tests/lm_trim_tb.sv rtl/lm_trim.sv

signoff: rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: rtl unit logic signoff pending

# WHOLE RECEIVER AT TYPICAL
receiver: rtl layout
	$(SIGNOFF) sim signoff/linmark.toml function --corner tt
	$(SIGNOFF) sim signoff/linmark.toml walk --corner tt

# RECORDED RUNS
# Too long for CI. Their results go into the design notes, failures too.
CROSSED := ss_cold_high,ff_hot_low,ss_cold_rlow,ff_cold_rhigh

walk-cap: rtl layout
	$(SIGNOFF) sim signoff/linmark.toml walk --corner ss_cold --at capd=1.35p,1.65p

walk-trimmed: rtl layout
	$(SIGNOFF) sim signoff/recorded/linmark.toml walk_trimmed --samples 8

crossed: rtl layout
	$(SIGNOFF) sim signoff/crossed/linmark.toml bias_op startup loop clamp tia_settle pa_ac pa_dac comp_tran tcomp_gate function walk --corner $(CROSSED)

.PHONY: trim-noise-check
trim-noise-check: rtl layout
	$(SIGNOFF) sim signoff/recorded/linmark.toml trim_noise_check --corner tt --samples 0

clean:
	rm -rf build
