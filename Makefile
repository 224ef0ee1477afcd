# ==============================================================================
# Makefile: build, test and sign off Khuren
# ==============================================================================
PYTHON  ?= python3
export PYTHONPATH := $(CURDIR)
export TMPDIR     ?= /tmp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ci cosim layout tables test loop logic reset flow flow-report regulator crossings dco-crossings loop-crossings bandgap-mismatch lock-seeds plots signoff pending clean

all: cosim

# ------------------------------------------------------------------ build
cosim:
	bash scripts/build_cosim.sh

layout:
	$(PYTHON) layout/coarse_bank.py
	$(PYTHON) layout/fine_array.py
	signoff extract layout/extract.toml --to build/extracted
	$(PYTHON) -m khuren.reduce build/extracted/coarse_bank.spice build/extracted/reduced/coarse_bank.spice
	$(PYTHON) -m khuren.reduce build/extracted/fine_array.spice build/extracted/reduced/fine_array.spice

tables:
	$(PYTHON) -m khuren.sizing

# ------------------------------------------------------------------ checks
test: layout
	$(PYTHON) -m pytest -q tests

loop: cosim
	$(PYTHON) -m khuren.benches.loop --corner tt

LOOP_RUN ?= build/signoff/khuren/spec/loop/tt

logic:
	$(PYTHON) -m khuren.cosim.bench

reset:
	$(PYTHON) -m khuren.cosim.reset

# The routed logic, built ahead of sign-off on two threads. The flow bench
# and the loop bench's power read it, and fail if its sources have changed.
ROUTED_SOURCES := $(wildcard rtl/*.sv) $(filter-out flow/power.tcl flow/report.tcl,$(wildcard flow/*))

flow: build/flow/build.json

build/flow/build.json: $(ROUTED_SOURCES)
	NUM_CORES=2 $(PYTHON) -m khuren.benches.flow --build build/flow

# Final reports and power of the routed logic, as sign-off runs them
flow-report: flow
	$(PYTHON) -m khuren.benches.flow

regulator:
	$(PYTHON) -m khuren.benches.regulator --corner tt

# The regulator bench at the four crossings of the corners, as sign-off runs it
crossings:
	$(PYTHON) -m khuren.benches.crossings

# The dco bench at the four crossings, run by hand outside CI
dco-crossings:
	mkdir -p build/run/crossings/dco
	for crossing in slow_cold fast_hot_low ss_bcs ff_wcs; do \
	  SIGNOFF_DIR=build/run/crossings/dco/$$crossing $(PYTHON) -m khuren.benches.dco --crossing $$crossing \
	    > build/run/crossings/dco/$$crossing.txt || exit 1; done

# The loop bench at the four crossings, run by hand outside CI, one core each
LOOP_CROSSINGS_RUN ?= build/run/crossings/loop

loop-crossings: cosim layout
	mkdir -p $(LOOP_CROSSINGS_RUN)
	for crossing in slow_cold fast_hot_low ss_bcs ff_wcs; do \
	  ( OPENBLAS_NUM_THREADS=1 $(PYTHON) -m khuren.benches.loop --corner $$crossing \
	      --folder $(LOOP_CROSSINGS_RUN)/$$crossing > $(LOOP_CROSSINGS_RUN)/$$crossing.txt 2>&1; \
	    echo "exit = $$?" >> $(LOOP_CROSSINGS_RUN)/$$crossing.txt ) & \
	done; wait

# 20 mismatch samples at tt, run by hand outside CI
bandgap-mismatch:
	$(PYTHON) -m khuren.benches.bandgap --mismatch 20 --out build/run/bandgap/mismatch

# 256 cold starts at tt on the parameters of a model bench run, by hand outside CI.
# Each start runs on one core only with NumPy's BLAS held to one thread.
MODEL_RUN       ?= build/signoff/khuren/spec/model/tt
LOCK_SEEDS_RUN  ?= build/run/lock_seeds
LOCK_SEEDS_JOBS ?= 3

lock-seeds:
	OPENBLAS_NUM_THREADS=1 SIGNOFF_DIR=$(LOCK_SEEDS_RUN) $(PYTHON) -m khuren.benches.model --corner tt \
	  --lock-seeds 256 --parameters $(MODEL_RUN)/parameters.json --jobs $(LOCK_SEEDS_JOBS)

plots:
	$(PYTHON) -m khuren.plots $(LOOP_RUN) doc/plots/lock_transient.png
	$(PYTHON) -m khuren.plots build/run/loop/tt_nodither doc/plots/lock_transient_nodither.png
	$(PYTHON) -m khuren.benches.dco --plot doc/plots/dco_tuning.png
	$(PYTHON) -m khuren.benches.regulator --plot build/signoff/khuren/spec/regulator/tt doc/plots/regulator_tt.png
	$(PYTHON) doc/plots/supply_jitter.py doc/plots/supply_jitter.png $(foreach corner,tt slow fast,build/signoff/khuren/spec/model/$(corner)/vdd_push/curves.json)

SIGNOFF_BUILD ?= cosim layout flow

signoff: $(SIGNOFF_BUILD)
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config > build/signoff-$$(basename $$config .toml).log 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).log; \
	  last=$$(tail -n 1 build/signoff-$$(basename $$config .toml).log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	  [ $$code = 0 ] || status=1; \
	done; $(MAKE) --no-print-directory pending; exit $$status

pending:
	@echo "== signoff/pending: open rows =="; grep -v '^\s*\(#\|$$\)' signoff/pending || true

# The flow runs beside the tests, because neither needs the other, and
# sign-off then takes what they built.
ci: cosim
	$(MAKE) --no-print-directory -j2 test flow
	$(MAKE) --no-print-directory SIGNOFF_BUILD= signoff

clean:
	rm -rf build
