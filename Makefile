# nectar-vernier: tests, benches and sign-off
PYTHON ?= python3
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: setup test test-python test-rtl layout layout-plot core loop loop-hybrid loop-beh dco tdc rings divider divider-sensitivity crossings model logic sta power signoff check plots clean

setup:
	bash .ci/install

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl:
	bash tests/rtl/run.sh

# the TDC core drawn by its Magic script; Magic carries on past a Tcl error, so the GDS is the test
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout:
	@mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tdc_core.tcl </dev/null >build/layout.log 2>&1 || true
	@grep -E "^(tdc_|Error)" build/layout.log || true
	@test -s build/layout/tdc_core.gds || { echo "layout: no build/layout/tdc_core.gds, see build/layout.log"; exit 1; }

# the layout picture in doc/img
layout-plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/tdc_core.gds -rd png=doc/img/tdc_core_layout.png

# the drawn core's own bench at one corner, on its extraction
core: layout
	signoff sim signoff/tdc_core.toml core --corner $(CORNER) --out build/signoff/core_$(CORNER)

# closed loop on transistors at one corner, logic in d_cosim
loop:
	$(PYTHON) benches/loop_bench.py --corner $(CORNER)

# the same loop with a behavioural TDC in place of the transistor one, a swap stage
loop-hybrid:
	$(PYTHON) benches/loop_bench.py --corner $(CORNER) --tdc behavioural --workdir build/runs/loop_hybrid/$(CORNER)

# the loop on behavioural DCO, dividers and TDC, with the real logic
loop-beh:
	$(PYTHON) benches/loop_beh.py --workdir build/runs/loop_beh

dco:
	$(PYTHON) benches/dco_bench.py --corner $(CORNER) --workdir build/runs/dco/$(CORNER)

tdc:
	$(PYTHON) benches/tdc_bench.py --corner $(CORNER)

rings:
	$(PYTHON) benches/tdc_rings.py --corner $(CORNER)

divider:
	$(PYTHON) benches/divider_check.py --corner $(CORNER)

# each block's shortest bench at the corners between the signed ones, two ngspice runs at a time
crossings:
	$(PYTHON) benches/crossings.py --jobs 2 --workdir build/crossings

# divide-by-2 sensitivity from 3 to 5 GHz against the DCO swing, at the three corners
SENSITIVITY_RUNS = build/runs/divider_sensitivity
# the real-number model fitted at one corner, and the logic's self-checking bench around it
model:
	$(PYTHON) benches/model_bench.py --corner $(CORNER) --workdir build/runs/model/$(CORNER)

logic:
	$(PYTHON) benches/logic_bench.py --workdir build/runs/logic

# static timing of the logic at the slow and fast libraries, 6.4 ns with a 5 % derate, no placement
sta:
	$(PYTHON) flow/sta.py --workdir build/sta

# logic power in TRACK at the typical library, from the activity of the logic bench's locked cycles
power:
	$(PYTHON) flow/power.py --workdir build/power

divider-sensitivity:
	@for corner in tt slow fast; do \
	  $(PYTHON) benches/dco_bench.py --corner $$corner --jobs 2 --workdir $(SENSITIVITY_RUNS)/dco_$$corner || exit 1; \
	  $(PYTHON) benches/divider_sensitivity.py --corner $$corner --workdir $(SENSITIVITY_RUNS)/$$corner \
	    --dco-table $(SENSITIVITY_RUNS)/dco_$$corner/dco_bands.csv || exit 1; \
	done
	$(PYTHON) benches/plot_divider_sensitivity.py \
	  $(foreach corner,tt slow fast,--corner $(corner) $(SENSITIVITY_RUNS)/$(corner)/sensitivity.csv $(SENSITIVITY_RUNS)/dco_$(corner)/dco_bands.csv)

# every configuration in signoff/, whole; the open rows are printed first
# All 21 bench runs of the PLL start together, and every one but the whole tt loop lowers its own
# priority (nvpll/spice.py), so the tt loop, the longest chain of runs, keeps its cores and the
# model bench's short runs fill the cores last. The drawn core is signed off beside the PLL, as its short
# runs would otherwise add their own minutes at the end; its log is printed after the PLL's.
SIGNOFF_CORES ?= 24
SIGNOFF_MAIN = signoff/pll.toml
SIGNOFF_BESIDE = $(filter-out %.limits.toml $(SIGNOFF_MAIN),$(wildcard signoff/*.toml))
signoff:
	@echo "== signoff/pending"; cat signoff/pending
	@mkdir -p build/signoff_logs
	@status=0; pids=""; \
	for config in $(SIGNOFF_BESIDE); do \
	  signoff run -j $(SIGNOFF_CORES) $$config >build/signoff_logs/$$(basename $$config .toml).log 2>&1 & \
	  pids="$$pids $$!"; \
	done; \
	echo "== signoff run $(SIGNOFF_MAIN)"; \
	signoff run -j $(SIGNOFF_CORES) $(SIGNOFF_MAIN) || status=1; \
	$(PYTHON) benches/cpu_report.py $(SIGNOFF_MAIN) || status=1; \
	set -- $$pids; \
	for config in $(SIGNOFF_BESIDE); do \
	  wait $$1 || status=1; shift; \
	  echo "== signoff run $$config (beside $(SIGNOFF_MAIN))"; cat build/signoff_logs/$$(basename $$config .toml).log; \
	  $(PYTHON) benches/cpu_report.py $$config || status=1; \
	done; \
	exit $$status

# the README's test command
check: test layout signoff

plots:
	$(PYTHON) benches/dco_bench.py --corner tt --full --workdir build/runs/dco_full/tt
	$(PYTHON) benches/plot_dco_tuning.py build/runs/dco_full/tt/dco_bands.csv
	$(PYTHON) benches/plot_lock.py build/runs/loop/tt/loop_log.json

clean:
	rm -rf build
