PYTHON ?= python3
CONFIG := signoff/homir.toml
CORNER ?= tt

.PHONY: sim test pytest signoff bench lock clean

# whole readout from power-up at the typical corner
sim:
	signoff sim $(CONFIG) startup --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# one bench at one corner, e.g. make bench BENCH=convert CORNER=ss_cold
bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build spec
