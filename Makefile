# kemdelta: tests, benches and long runs
CONFIG := signoff/kemdelta.toml
CORNER ?= tt
BENCHES := noise eld stability startup offset power ntf function

.PHONY: deps test layout pictures signoff modulator spectrum crossings $(BENCHES) clean

deps:
	python3 -m pip install --quiet --no-cache-dir numpy pytest

test: deps
	python3 -m pytest -q tests

# drawn cells, one Magic script each
LAYOUTS := comparator sr_latch dac_driver dac_switch dac_resistor
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/gds/%.gds)
build/gds/sr_latch.gds build/gds/dac_driver.gds: layout/rows.tcl

# Magic goes on after a Tcl error, so the GDS is removed first and must be written again.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds
	rm -f $@
	$(MAGIC) $< > build/gds/$*.log 2>&1 </dev/null
	@test -s $@ || { echo "$< wrote no GDS; see build/gds/$*.log"; exit 1; }

# layout pictures for doc/, generated from the GDS by a Python with the klayout module
PYTHON_EXE ?= python3
pictures: layout
	$(PYTHON_EXE) layout/render.py

signoff: layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# the whole modulator at tt, printing its figures
modulator: deps
	signoff sim $(CONFIG) function ntf power --corner tt --out build/sim/modulator

# one bench at one corner: make eld CORNER=ss_cold
$(BENCHES):
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --out build/sim/$@

# 8192-cycle transistor spectrum at tt, about 100 minutes; record the result in the README
spectrum:
	signoff sim $(CONFIG) spectrum --corner tt --out build/sim/spectrum

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_hot_lowv,ff_hot_lowv,ff_cold_rchigh,ss_cold_rclow,ss_hot_rclow
crossings:
	signoff sim benches/crossings.toml eld stability startup noise ntf --corner $(CROSSINGS) --samples 0 --out build/sim/crossings

clean:
	rm -rf build
