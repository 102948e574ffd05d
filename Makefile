# ----------------------------------------------------------------------------
# Makefile : netlists, tests and sign-off runs for PIGRA
# ----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/pigra.toml
BENCHES := trim tempco regulation noise psrr loop startup iq

.PHONY: all netlists check-netlists test typical signoff crossings plots ci clean

all: netlists

# ---- Generated netlist ----
netlists: cells/pigra_core.spice

cells/pigra_core.spice: cells/gen_core.py
	$(PYTHON) cells/gen_core.py $@

# The committed core netlist must be what its generator writes.
check-netlists:
	mkdir -p build
	$(PYTHON) cells/gen_core.py build/pigra_core.spice
	cmp build/pigra_core.spice cells/pigra_core.spice

# ---- Own tests ----
test: check-netlists
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q "pytest==9.2.0"
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ---- Benches at the typical corner, with their table ----
# A missed row shows in the table; a row that could not be measured fails.
typical: netlists
	@rm -rf build/typical
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out build/typical/$$bench; \
	done
	@for bench in $(BENCHES); do \
	  test -f build/typical/$$bench/spec/table.md || { echo "no table from bench $$bench"; exit 1; }; \
	done
	@printf '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n'
	@for bench in $(BENCHES); do sed 1,2d build/typical/$$bench/spec/table.md; done | awk '!seen[$$0]++'
	@if grep -l "not measured" build/typical/*/spec/table.md; then echo "rows not measured"; exit 1; fi

# ---- Whole sign-off of every configuration, every corner ----
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists
	@status=0; for config in $(CONFIGS); do $(SIGNOFF) run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

# ---- Crossings outside CI: fast and hot at 3.0 V, slow and hot ----
# Each prints its rows; a missed row does not stop the others.
CROSSINGS := regulation:fast:vdd=3.0 loop:fast:vdd=3.0 startup:fast:vdd=3.0 psrr:slow:temp=85

crossings: netlists
	@for run in $(CROSSINGS); do \
	  bench=$${run%%:*}; rest=$${run#*:}; corner=$${rest%%:*}; at=$${rest#*:}; \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner $$corner --at $$at --out build/crossings/$$bench-$$corner; \
	done

ci: test signoff

clean:
	rm -rf build

# ---- Datasheet figures from the last sign-off run ----
plots:
	$(PYTHON) tools/plot_datasheet.py build/signoff/pigra/spec doc
