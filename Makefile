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
	$(PYTHON) cells/gen_core.py build/pigra_core.spice
	cmp build/pigra_core.spice cells/pigra_core.spice

build/pigra_core.spice: | build
build:
	mkdir -p build

# ---- Own tests ----
test: check-netlists
	$(PYTHON) -m pytest --version >/dev/null 2>&1 || $(PYTHON) -m pip install -q "pytest==9.2.0"
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# ---- Benches at the typical corner, with their table ----
typical: netlists
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt --out build/typical/$$bench || exit 1; \
	done
	@for bench in $(BENCHES); do cat build/typical/$$bench/spec/table.md | sed 1,2d; done | \
	  sort -u | (printf '| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n'; cat)

# ---- Whole sign-off, every corner ----
signoff: netlists
	$(SIGNOFF) run $(CONFIG)
	@echo "signoff/pending:"
	@cat signoff/pending

# ---- Crossings outside CI: fast and hot at 3.0 V, slow and hot ----
crossings: netlists
	$(SIGNOFF) sim $(CONFIG) regulation --corner fast --at vdd=3.0 --out build/crossings/regulation_fast_3v0
	$(SIGNOFF) sim $(CONFIG) loop --corner fast --at vdd=3.0 --out build/crossings/loop_fast_3v0
	$(SIGNOFF) sim $(CONFIG) startup --corner fast --at vdd=3.0 --out build/crossings/startup_fast_3v0
	$(SIGNOFF) sim $(CONFIG) psrr --corner slow --at temp=85 --out build/crossings/psrr_slow_85

ci: test signoff

clean:
	rm -rf build

# ---- Datasheet figures from the last sign-off run ----
plots:
	$(PYTHON) tools/plot_datasheet.py build/signoff/pigra/spec doc
