# didymo-rx

CORNER ?= tt
PYTHON ?= python3
CONFIG = signoff/lane.toml

.PHONY: all build test pytest signoff lane peaking rl channel plots benches budget train layout datasheet sweep-temp clean

all: build

build: build/channel.spice

build/channel.spice: model/channel.py
	mkdir -p build
	$(PYTHON) -m model.channel --out $@

test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

lane peaking rl: build
	signoff sim $(CONFIG) $@ --corner $(CORNER)

channel:
	$(PYTHON) -m model.channel --plot doc/channel_loss.png

benches:
	for deck in demux summer dfe_loop peaking frontend_tran; do $(PYTHON) -m benches.generate.$$deck || exit 1; done

plots:
	$(PYTHON) -m model.plots --lane build/signoff/lane.sim.lane/spec/lane/$(CORNER) --out doc/eye_$(CORNER).png

budget train layout datasheet sweep-temp:
	@echo "make $@: not built yet (listed in signoff/pending)" >&2
	@exit 1

clean:
	rm -rf build
