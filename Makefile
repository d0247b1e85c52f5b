# kemdelta: tests, benches and long runs
CONFIG := signoff/kemdelta.toml
CORNER ?= tt
BENCHES := noise eld stability startup offset power ntf function

.PHONY: deps test signoff modulator spectrum $(BENCHES) clean

deps:
	python3 -m pip install --quiet --no-cache-dir numpy pytest

test: deps
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the whole modulator at tt, printing its figures
modulator: deps
	signoff sim $(CONFIG) function ntf power --corner tt --out build/sim/modulator

# one bench at one corner: make eld CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --out build/sim/$@

# 8192-cycle transistor spectrum at tt, about 100 minutes; record the result in the README
spectrum:
	signoff sim $(CONFIG) spectrum --corner tt --out build/sim/spectrum

clean:
	rm -rf build
