PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
CONFIG := signoff/homir.toml
DRAWN := signoff/homir_arms.toml signoff/homir_pair.toml signoff/homir_switch.toml
CORNER ?= tt

COMMIT = $(shell git rev-parse --short HEAD)

.PHONY: sim test pytest signoff layout layout-plot bench counter flow crossings sw-capacitance settling ripple-windows ripple-windows-tt ripple-windows-ss_cold recovery recovery-corners trim-drift datasheet lock clean

# whole readout from power-up at the typical corner
sim:
	signoff sim $(CONFIG) startup --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# drawn cells into build/gds
layout:
	$(PYTHON_EXE) layout/core.py build/gds

layout-plot: layout
	$(PYTHON_EXE) doc/layout_plot.py build/gds doc

signoff: layout
	for config in $(DRAWN); do signoff run $$config || exit 1; done
	signoff run $(CONFIG)

# one bench at one corner, e.g. make bench BENCH=settled CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the counter's testbenches in Icarus, and its run through the stock OpenROAD flow into build/flow
counter:
	$(PYTHON) benches/counter.py

flow:
	$(PYTHON) flow/run.py

# LONGER RUNS OUTSIDE CI
# each block's shortest bench at the crossings of the ranges, into doc/crossings.md
crossings: layout
	$(PYTHON) sweeps/crossings.py --commit $(COMMIT)

# the whole loop settled at 200 kOhm with 3 and 15 pF on SW, at tt
sw-capacitance: layout
	signoff sim sweeps/sweeps.toml sw_capacitance --corner tt --out build/signoff/sweeps_sw_capacitance

# the settling search from starts 1 % above and below, at tt
settling: layout
	signoff sim sweeps/sweeps.toml settling --corner tt --out build/signoff/sweeps_settling

# every two-period window over 17 ms after the supply ripple starts, against a quiet run, at
# tt and ss_cold side by side (make -j2 ripple-windows)
RIPPLE_WINDOWS := ripple-windows-tt ripple-windows-ss_cold
ripple-windows: $(RIPPLE_WINDOWS)

$(RIPPLE_WINDOWS): layout
	signoff sim sweeps/sweeps.toml ripple_windows --corner $(@:ripple-windows-%=%) --out build/signoff/sweeps_$(subst -,_,$@)

# time to a valid reading after power-up and after an open or shorted sensor
recovery:
	$(PYTHON) sweeps/recovery.py doc/recovery.md --set tt --jobs 5

recovery-corners:
	$(PYTHON) sweeps/recovery.py doc/recovery.md --set corners --jobs 8

# the whole loop trimmed at 27 C and 1.8 V and read at each corner's own temperature and supply
trim-drift:
	$(PYTHON) sweeps/trim_drift.py doc/trim_drift.md --jobs 4

# the datasheet's characteristics and plots from a sign-off run, e.g.
# make datasheet REPORT=build/signoff/homir/report.json RUN_COMMIT=1a2b3c4 LABEL="8 cores, clean clone"
REPORT ?= build/signoff/homir/report.json
RUN_COMMIT ?= $(COMMIT)
datasheet:
	$(PYTHON) doc/datasheet.py $(REPORT) --commit $(RUN_COMMIT) --label "$(LABEL)"

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
