SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.DELETE_ON_ERROR:

.PHONY: all rtl layout picture test unit logic signoff receiver pending walk-cap walk-trimmed model-fine model-trimmed crossed clean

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

logic:
	$(PYTHON) scripts/logic.py

signoff: rtl layout
	status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

test: rtl unit signoff pending

# WHOLE RECEIVER AT TYPICAL
receiver: rtl layout
	$(SIGNOFF) sim signoff/linmark.toml function --corner tt
	$(SIGNOFF) sim signoff/linmark.toml walk --corner tt

# RECORDED RUNS
# Too long for CI. Their results go into the design notes, failures too.
CROSSED := ss_cold_high,ff_hot_low,ss_cold_rlow,ff_cold_rhigh

walk-cap: rtl layout
	$(SIGNOFF) sim signoff/linmark.toml walk --corner ss_cold --at capd=1.35p,1.65p --at top=2n

walk-trimmed: rtl layout
	$(SIGNOFF) sim signoff/recorded/linmark.toml walk_trimmed --samples 8

model-fine: rtl layout
	$(SIGNOFF) sim signoff/recorded/linmark.toml model_fine

model-trimmed: rtl layout
	$(SIGNOFF) sim signoff/linmark.toml offset --corner ss_cold --samples 30 --out build/signoff/offset30
	mkdir -p build/model
	cat build/signoff/offset30/spec/offset/*/command.log | sed -n 's/^residual_mv = //p' > build/model/residuals.txt
	test $$(wc -l < build/model/residuals.txt) -eq 30
	$(SIGNOFF) sim signoff/recorded/linmark.toml model_trimmed --corner ss_cold

crossed: rtl layout
	$(SIGNOFF) sim signoff/crossed/linmark.toml bias_op startup loop clamp tia_settle pa_ac pa_dac comp_tran tcomp_gate function walk arm_threshold --corner $(CROSSED)

# ARMING THRESHOLD IN MISMATCH
# 30 samples at ss_cold and ff_hot, two runs at a time. Samples that miss do not stop the
# target, and the threshold and both ratios of each sample are listed from the run logs.
.PHONY: arm-mismatch
arm-mismatch: rtl layout
	-$(SIGNOFF) sim signoff/recorded/linmark.toml arm_threshold -j 2 --corner ss_cold,ff_hot --samples 30 --out build/signoff/arm-mismatch
	grep -E "^(threshold_mv|lobe_ratio|noise_ratio) =" build/signoff/arm-mismatch/spec/arm_threshold/*/run.log | sort -V

# WALK OF THE SCHEMATIC
# The walk bench on the schematics and on the extraction at the five corners, side by side, at
# the nominal APD capacitance and echo width (the --at values keep walk_cap's and walk_shape's
# sweeps out of these runs).
WALK_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot
WALK_NOMINAL := --at capd=1.5p --at top=2n

.PHONY: walk-schematic
walk-schematic: rtl layout
	-$(SIGNOFF) sim signoff/linmark.toml walk --schematic -j 5 --corner $(WALK_CORNERS) $(WALK_NOMINAL) --out build/signoff/walk-schematic
	-$(SIGNOFF) sim signoff/linmark.toml walk -j 5 --corner $(WALK_CORNERS) $(WALK_NOMINAL) --out build/signoff/walk-extracted
	@echo "corner: walk_pp_ps schematic, extracted; walk_wide_pp_ps schematic, extracted (- for an echo left unmarked)"
	@for corner in $$(echo $(WALK_CORNERS) | tr , ' '); do \
	  line=$$corner; \
	  for name in walk_pp_ps walk_wide_pp_ps; do \
	    for run in schematic extracted; do \
	      log=build/signoff/walk-$$run/spec/walk/$${corner}_capd_1.5p_top_2n/run.log; \
	      test -s $$log || { echo "missing $$log"; exit 1; }; \
	      value=$$(sed -n "s/^$$name = //p" $$log); \
	      line="$$line $${value:--}"; \
	    done; \
	  done; \
	  echo $$line; \
	done

# WALK AT THE TWELVE CROSSINGS
# Supply at 1.62 and 1.98 V, -20 and 85 C, with tt, ss and ff transistors, on the walk grid
# and at twelve amplitudes a decade.
CROSSINGS := tt_cold_low,tt_hot_low,tt_cold_high,tt_hot_high,ss_cold_low,ss_hot_low,ss_cold_high,ss_hot_high,ff_cold_low,ff_hot_low,ff_cold_high,ff_hot_high

.PHONY: walk-crossings
walk-crossings: rtl layout
	-$(SIGNOFF) sim signoff/recorded/crossings.toml walk -j 8 --corner $(CROSSINGS) --out build/signoff/walk-crossings
	-$(SIGNOFF) sim signoff/recorded/crossings.toml walk -j 8 --corner $(CROSSINGS) --at per_decade=12 --out build/signoff/walk-crossings-fine
	@echo "corner: walk_pp_ps four and twelve a decade (- for an echo left unmarked)"
	@for corner in $$(echo $(CROSSINGS) | tr , ' '); do \
	  line=$$corner; \
	  for run in walk-crossings walk-crossings-fine; do \
	    log=$$(ls build/signoff/$$run/spec/walk/$$corner*/run.log 2>/dev/null | head -n 1); \
	    test -s "$$log" || { echo "missing $$run log of $$corner"; exit 1; }; \
	    value=$$(sed -n "s/^walk_pp_ps = //p" $$log); \
	    line="$$line $${value:--}"; \
	  done; \
	  echo $$line; \
	done

.PHONY: trim-noise-check
trim-noise-check: rtl layout
	$(SIGNOFF) sim signoff/recorded/linmark.toml trim_noise_check --corner tt --samples 0

clean:
	rm -rf build

# TRIM LOGIC FLOW
# The stock OpenROAD flow on lm_trim by hand, into build/flow; the flow bench of
# signoff/linmark.toml runs the same script in its own folder.
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py --work build/flow

# ECHO PAIR
# The 2 uA echo after a 20 mA echo at each spacing and corner, and after echoes of 2 and 6.3 mA
# at a few spacings, two runs at a time (recorded, outside CI). Short spacings miss the rows, so
# a missed row does not stop the target. The shift at each spacing is listed from the run logs,
# because the run's table leaves a row's figures out once one spacing has no mark.
PAIR_CORNERS := tt,ss_cold,ss_hot,ff_cold
PAIR_SPACINGS := 200n,400n,600n,800n,900n,1000n,1100n,1200n,1400n
PAIR_SMALLER_FIRST := 2m,6.3m
PAIR_SMALLER_SPACINGS := 200n,400n,600n,800n,1200n

.PHONY: echo-pair
echo-pair: layout
	-$(SIGNOFF) sim signoff/linmark.toml echo_pair -j 2 --corner $(PAIR_CORNERS) --at spacing=$(PAIR_SPACINGS) --out build/signoff/echo-pair-20ma
	-$(SIGNOFF) sim signoff/linmark.toml echo_pair -j 2 --corner $(PAIR_CORNERS) --at first=$(PAIR_SMALLER_FIRST) --at spacing=$(PAIR_SMALLER_SPACINGS) --out build/signoff/echo-pair-smaller
	grep -E "^(shift_ps|marked) =" build/signoff/echo-pair-*/spec/echo_pair/*/run.log | sort -V
