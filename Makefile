# FERLA column slice
PYTHON ?= python3
CONFIG := signoff/ferla.toml
CORNER ?= tt

.PHONY: all tables frame sim main test check signoff lock clean

all: frame test

# sizing tables from ngspice sweeps at tt
tables:
	$(PYTHON) scripts/tables.py --out build/tables

# frame controls of the pixel benches
frame:
	$(PYTHON) scripts/frame.py --out benches/frame.inc

# one bench at one corner while designing: make sim BENCH=chain CORNER=tt
sim: frame
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# the main job: the chain and the transfer sweep at tt, and the transfer plot
main: frame
	signoff sim $(CONFIG) chain --corner tt
	signoff sim $(CONFIG) transfer --corner tt
	$(PYTHON) scripts/plot_transfer.py build/signoff/ferla.sim.transfer/spec/transfer/tt doc/transfer_tt.png

# unit tests of the measurement code
test:
	$(PYTHON) -m pytest -q tests

# the tests that CI runs before sign-off: tables build, the frame file is as generated, unit tests pass
check: tables
	mkdir -p build
	$(PYTHON) scripts/frame.py --out build/frame.inc
	cmp build/frame.inc benches/frame.inc
	$(PYTHON) -m pytest -q tests

# every check of the configuration
signoff: frame
	signoff run $(CONFIG)

lock:
	signoff lock

clean:
	rm -rf build
