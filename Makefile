# ----------------------------------------------------------------------------
# Makefile : netlists, tests and sign-off runs for PIGRA
# ----------------------------------------------------------------------------

PYTHON    ?= python3
PYTHON_EXE ?= python3
SIGNOFF   ?= signoff
CONFIG    := signoff/pigra.toml
BENCHES   := trim tempco regulation noise psrr loop startup iq
CORE_GDS  := build/layout/pigra_core.gds
CORE_PEX  := build/layout/pigra_core_pex.spice
BLOCKS    := pigra_amp pigra_pass pigra_bias pigra_start pigra_ls
BLOCK_GDS := $(BLOCKS:%=build/layout/%.gds)
CTRL_ROUTED := build/flow/results/ihp-sg13g2/pigra_ctrl/base
CTRL_GDS  := $(CTRL_ROUTED)/6_final.gds
CTRL_V    := $(CTRL_ROUTED)/6_final.v
CTRL_SPICE := build/logic/pigra_ctrl.spice
CTRL_VVP  := build/logic/pigra_ctrl_pins.vvp
CELLS_V   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

.PHONY: all netlists check-netlists layout rules test typical wide signoff crossings trim300 trim_crossings gates loadstep flops plots datasheet ctrl flow ci clean

all: netlists layout

# ---- Generated netlists ----
netlists: cells/pigra_core.spice $(CTRL_SPICE) $(CTRL_VVP)

cells/pigra_core.spice: cells/gen_core.py
	$(PYTHON) cells/gen_core.py $@

# pigra_ctrl routed by the stock flow, and extracted by Magic into the kit's
# transistors with the capacitance of its wiring
$(CTRL_GDS): rtl/pigra_ctrl.sv flow/config.mk flow/pigra_ctrl.sdc flow/run_flow.sh
	bash flow/run_flow.sh

$(CTRL_V): $(CTRL_GDS)
	test -s $@

$(CTRL_SPICE): $(CTRL_GDS) flow/extract_ctrl.sh
	bash flow/extract_ctrl.sh $(CTRL_GDS) $@

# The same gates for Icarus inside ngspice's d_cosim (benches/logic_cosim.sp).
# The kit's cell models carry specify blocks that Icarus cannot read, and the
# cells have no delays that the bench reads, so specify is left out.
$(CTRL_VVP): $(CTRL_V) benches/logic/pigra_ctrl_pins.sv
	mkdir -p $(dir $@)
	rm -f $@
	iverilog -g2012 -gno-specify -Wno-timescale -s pigra_ctrl_pins -o $@ \
	  benches/logic/pigra_ctrl_pins.sv $(CTRL_V) $(CELLS_V)/sg13g2_udp.v $(CELLS_V)/sg13g2_stdcell.v \
	  2>&1 | { grep -v "sorry: ifnone with an edge-sensitive path" || true; }
	test -s $@

# ---- Control logic in Icarus, and its flow ----
ctrl: $(CTRL_V)
	bash tb/run_ctrl.sh

flow:
	bash flow/run_flow.sh

# The committed core netlist must be what its generator writes.
check-netlists:
	mkdir -p build
	$(PYTHON) cells/gen_core.py build/pigra_core.spice
	cmp build/pigra_core.spice cells/pigra_core.spice

# ---- Drawn blocks, the core's extraction and the own rule measurements ----
# Magic's netlist of the core is taken with core_netlist empty, then made the
# simulated one. signoff extracts the other blocks itself.
layout: $(CORE_PEX) $(BLOCK_GDS)

build/layout/%.gds: layout/%.py layout/shapes.py
	$(PYTHON_EXE) $<

build/layout/pigra_bias.gds build/layout/pigra_start.gds build/layout/pigra_ls.gds: layout/rows.py

$(CORE_PEX): $(CORE_GDS) cells/pigra_core.spice layout/pigra_core_pex.py
	$(SIGNOFF) extract -D core_netlist= signoff/pigra_core.toml pigra_core
	$(PYTHON) layout/pigra_core_pex.py build/extracted/pigra_core.spice $@

rules: $(CORE_GDS) $(BLOCK_GDS)
	@status=0; for block in pigra_core $(BLOCKS); do \
	  $(PYTHON) tools/pigra_rules.py build/layout/$$block.gds --cell $$block || status=1; \
	done; exit $$status

# ---- Own tests ----
test: check-netlists
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q "pytest==9.2.0"
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ---- Benches at the typical corner, with their table ----
# Every bench runs once at the typical corner, side by side on every core,
# with no mismatch samples (make signoff runs those). A missed row shows in
# the table; a row that could not be measured fails. make wide does the same
# for the wide-input variant.
WIDE_CONFIG  := signoff/pigra_wide.toml
WIDE_BENCHES := $(BENCHES) loop_pre vin_stress

define typical_run
	@rm -rf $(3)
	-@$(SIGNOFF) sim $(1) $(2) --corner tt --samples 0 --out $(3) > $(3).log 2>&1
	@test -f $(3)/spec/table.md || { cat $(3).log; echo "no table in $(3)"; exit 1; }
	@sed -n '1,2p;/^| /p' $(3)/spec/table.md | awk '!seen[$$0]++'
	@if grep -q "not measured" $(3)/spec/table.md; then echo "rows not measured"; exit 1; fi
endef

typical: netlists layout
	$(call typical_run,$(CONFIG),$(BENCHES),build/typical)

wide: netlists layout
	$(call typical_run,$(WIDE_CONFIG),$(WIDE_BENCHES),build/wide)

# ---- Whole sign-off of every configuration, every corner ----
# The wide-input variant's configuration is left out: its assembled
# pre-regulator has no converging operating point yet, so every run would
# fail (make wide runs it at the typical corner).
CONFIGS := $(filter-out %.limits.toml $(WIDE_CONFIG),$(wildcard signoff/*.toml))

# The configurations run side by side, each into its own log, which is
# printed once all have ended. The macro's takes every core and each block's
# two: a loop-bench run holds about 1 GB, and seven configurations on every
# core ran the machine out of memory beside make crossings.
BLOCK_JOBS := 2

signoff: netlists layout
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); jobs=; \
	  test "$$config" = "$(CONFIG)" || jobs="-j $(BLOCK_JOBS)"; \
	  ( $(SIGNOFF) run $$jobs $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.status ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); cat build/logs/$$name.log; \
	  test "$$(cat build/logs/$$name.status)" = 0 || status=1; \
	done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# ---- Crossings outside CI ----
# Fast and hot at 3.0 V, slow and hot, the passives against the transistors
# (ss with bcs passives at 85 C, ff with wcs passives at -20 C) and the MOS
# skews sf and fs at 3.0 V and both temperature ends. The last four corners
# are added in build/crossings.toml. The crossings run side by side on three
# cores each, which keeps the loop bench's runs within the machine's memory.
# Each bench prints its rows; a missed row does not stop the others, and the
# summary lists them. Beside them the start-up bench runs 6 mismatch samples
# at ff_wcs and -20 C, where OUT leaves a dead band with a spike and where
# one sample once stopped ngspice at the EN edge; a run that fails is listed.
CROSSINGS := fast:vdd=3.0 slow:temp=85 ss_bcs:temp=85 ff_wcs:temp=-20 \
             sf:vdd=3.0 sf:temp=85 fs:vdd=3.0 fs:temp=-20
STARTUP_SAMPLES := build/crossings/ff_wcs-startup-samples

build/crossings.toml: $(CONFIG)
	mkdir -p build
	printf '%s\n' 'include = "$(CONFIG)"' 'name = "pigra"' \
	  '[[corner]]' 'name = "ss_bcs"' 'process = "ss"' 'vdd = 3.0' 'temp = 85' \
	  'res = "bcs"' 'cap = "bcs"' 'hbt = "wcs"' 'params = {vddd = 1.08}' \
	  '[[corner]]' 'name = "ff_wcs"' 'process = "ff"' 'vdd = 3.6' 'temp = -20' \
	  'res = "wcs"' 'cap = "wcs"' 'hbt = "bcs"' 'params = {vddd = 1.32}' \
	  '[[corner]]' 'name = "sf"' 'process = "sf"' 'vdd = 3.0' 'temp = -20' 'params = {vddd = 1.08}' \
	  '[[corner]]' 'name = "fs"' 'process = "fs"' 'vdd = 3.0' 'temp = 85' 'params = {vddd = 1.08}' > $@

crossings: netlists layout build/crossings.toml
	@rm -rf build/crossings && mkdir -p build/crossings
	@for run in $(CROSSINGS); do \
	  corner=$${run%%:*}; at=$${run#*:}; out=build/crossings/$$corner-$${at%%=*}; \
	  $(SIGNOFF) sim build/crossings.toml $(BENCHES) --corner $$corner --at $$at --samples 0 -j 3 \
	    --out $$out > $$out.log 2>&1 & \
	done; \
	$(SIGNOFF) sim build/crossings.toml startup --corner ff_wcs --at temp=-20 --samples 6 -j 3 \
	  --out $(STARTUP_SAMPLES) > $(STARTUP_SAMPLES).log 2>&1 & \
	wait
	@status=0; for run in $(CROSSINGS); do \
	  corner=$${run%%:*}; at=$${run#*:}; table=build/crossings/$$corner-$${at%%=*}/spec/table.md; \
	  echo "==== $$corner at $$at"; \
	  test -f $$table || { echo "no table"; status=1; continue; }; \
	  sed 1,2d $$table | grep -E "missed|not measured" || echo "every row met"; \
	done; \
	echo "==== ff_wcs at temp=-20, start-up, 6 mismatch samples"; \
	for name in vout_peak_v vce_max_v; do \
	  grep -h "^$$name =" $(STARTUP_SAMPLES)/spec/startup/*/run.log | sort -g -k3 | sed -n '1p;$$p'; \
	done; \
	if grep -E "runs? failed" $(STARTUP_SAMPLES).log; then status=1; fi; \
	test "$$(ls -d $(STARTUP_SAMPLES)/spec/startup/*_sample_* | wc -l)" = 6 || { echo "not every sample ran"; status=1; }; \
	if grep -l "Transient op started" build/crossings/*/spec/*/*/run.log; then status=1; fi; exit $$status

# ---- The trim bench over many mismatch samples, outside CI ----
# trim300: 300 samples at the typical corner. trim_crossings: 30 samples at
# each passive crossing, where the row's limit is not the specification's
# (it names the typical process) and the code range can run out. Each prints
# the codes chosen, the lowest and highest output error after trim, the
# largest distance of a DC point from its settled value (op_confirmed_trim),
# the samples whose swept points the search replaced by settled values, the
# runs that fell back to the transient operating point, and every run that
# chose no code, with its error. A run that chose no code, or a DC point
# more than 0.1 mV from its settled value, fails the target.
TRIM_CROSSINGS := ss_bcs ff_wcs

define trim_summary
	@echo "==== $(1)"
	@echo "trim codes over the samples:"
	@grep -h '^trim_code' $(1)/spec/trim/*/run.log | sort | uniq -c
	@echo "output error after trim (%), lowest and highest:"
	@grep -h '^vout_err_pct' $(1)/spec/trim/*/run.log | sort -g -k3 | sed -n '1p;$$p'
	@echo "largest distance of a DC point from its settled value (mV):"
	@grep -h '^op_dev_mv' $(1)/spec/trim/*/run.log | sort -g -k3 | tail -n 1
	@echo "samples with swept points replaced by settled values:"
	@grep -l 'stands in for it' $(1)/spec/trim/*/run.log | sed 's|/run.log||; s|.*/||' | tr '\n' ' '; echo
	@echo "runs that fell back to the transient operating point:"
	@grep -l 'Transient op started' $(1)/spec/trim/*/run.log | sed 's|/run.log||; s|.*/||' | tr '\n' ' '; echo
	@status=0; for log in $(1)/spec/trim/*/run.log; do \
	  grep -q '^trim_code' $$log || { echo "no code: $$log: $$(grep -m 1 Error $$log)"; status=1; }; \
	done; \
	grep -h '^op_dev_mv' $(1)/spec/trim/*/run.log | awk '$$3 > 0.1 { bad = 1 } END { exit bad }' \
	  || { echo "a DC point lies more than 0.1 mV from its settled value"; status=1; }; \
	exit $$status
endef

# signoff sim exits non-zero on a missed row, which the summary then shows
trim300: netlists layout
	-$(SIGNOFF) sim $(CONFIG) trim --corner tt --samples 300 --out build/trim300 > build/trim300.log 2>&1
	@grep '^row ' build/trim300.log
	$(call trim_summary,build/trim300)

trim_crossings: netlists layout build/crossings.toml
	@for corner in $(TRIM_CROSSINGS); do \
	  $(SIGNOFF) sim build/crossings.toml trim --corner $$corner --samples 30 --out build/trim_crossings/$$corner \
	    > build/trim_crossings_$$corner.log 2>&1; \
	  grep '^row ' build/trim_crossings_$$corner.log; \
	done
	$(call trim_summary,build/trim_crossings/ss_bcs)
	$(call trim_summary,build/trim_crossings/ff_wcs)

# ---- The logic's gates in transistors, outside CI ----
# The whole sequence takes 88 to 121 minutes of CPU a corner, so the corners
# run side by side. A missed row, or a run that fell back to the transient
# operating point, fails the target. make's sh has no time keyword, so time is
# GNU time from PATH.
GATES_CORNERS := tt slow fast

gates: netlists layout
	@rm -rf build/gates && mkdir -p build/gates
	@for corner in $(GATES_CORNERS); do \
	  ( time -f "$$corner: %U s of CPU" $(SIGNOFF) sim signoff/gates/pigra_gates.toml logic \
	      --corner $$corner --out build/gates/$$corner > build/gates/$$corner.log 2>&1; \
	    echo $$? > build/gates/$$corner.status ) & \
	done; wait
	@status=0; for corner in $(GATES_CORNERS); do \
	  echo "==== $$corner"; tail -n 1 build/gates/$$corner.log; \
	  test "$$(cat build/gates/$$corner.status)" = 0 || { echo "$$corner: signoff sim failed"; status=1; }; \
	  test -f build/gates/$$corner/spec/table.md && sed 1,2d build/gates/$$corner/spec/table.md | grep gates \
	    || { echo "$$corner: no table"; status=1; }; \
	  if grep -Eq "missed|not measured" build/gates/$$corner/spec/table.md; then status=1; fi; \
	  if grep -l "Transient op started" build/gates/$$corner/spec/logic/*/run.log; then status=1; fi; \
	done; exit $$status

# ---- Load steps for the datasheet, outside CI ----
# 0.1 to 5 mA and back at 47, 100 and 220 pF, each with edges from 5 us down
# to 100 ns, at the three corners side by side. A case with no reading, or a
# transient that stopped short (1e9), fails the target.
LOADSTEP_CORNERS := tt slow fast

loadstep: netlists layout
	@rm -rf build/loadstep && mkdir -p build/loadstep
	@for corner in $(LOADSTEP_CORNERS); do \
	  ( $(SIGNOFF) sim signoff/loadstep/pigra_loadstep.toml loadstep --corner $$corner \
	      --out build/loadstep/$$corner > build/loadstep/$$corner.log 2>&1 ) & \
	done; wait
	@status=0; for corner in $(LOADSTEP_CORNERS); do \
	  echo "==== $$corner"; \
	  grep -h '^loadstep' build/loadstep/$$corner/spec/loadstep/*/run.log > build/loadstep/$$corner.txt; \
	  cat build/loadstep/$$corner.txt; \
	  test "$$(grep -c '^loadstep ' build/loadstep/$$corner.txt)" = 18 || { echo "$$corner: not every case ran"; status=1; }; \
	  if grep -qi 'e+09' build/loadstep/$$corner.txt; then echo "$$corner: a transient stopped short"; status=1; fi; \
	  if grep -l "Transient op started" build/loadstep/$$corner/spec/loadstep/*/run.log; then status=1; fi; \
	done; exit $$status

# ---- ngspice's stop at a slow clock edge, outside CI ----
# Two kit flip-flops on one clock through 1 kOhm, at 2 ns and at 0.1 ns edges
KIT_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

flops:
	@rm -rf build/flops && mkdir -p build/flops
	@printf '%s\n' 'set num_threads=1' 'set norefvalue' 'osdi $(KIT_SPICE)/osdi/psp103.osdi' > build/flops/.spiceinit
	@{ head -n 1 tests/cases/two_flops.sp; \
	   echo '.lib $(KIT_SPICE)/models/cornerMOSlv.lib mos_tt'; \
	   echo '.option reltol=1e-4 method=gear'; \
	   echo '.include $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice'; \
	   sed 1d tests/cases/two_flops.sp; } > build/flops/run.sp
	cd build/flops && ngspice -b run.sp > run.log 2>&1; grep -E "^reached|too small" run.log

ci: test rules signoff

clean:
	rm -rf build

# ---- Datasheet figures and tables from the last sign-off run ----
# RUN names the run in the generated tables, for example RUN="the CI run of 1234567"
RUN ?= the sign-off run in build/signoff/pigra

plots: $(CORE_GDS) $(BLOCK_GDS)
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q "matplotlib==3.11.2"
	$(PYTHON) tools/plot_datasheet.py build/signoff/pigra/spec doc
	$(PYTHON_EXE) tools/plot_layout.py doc/fig_layout.png $(CORE_GDS) $(BLOCK_GDS)

datasheet: plots
	$(PYTHON) tools/datasheet_table.py build/signoff/pigra/spec "$(RUN)" doc
