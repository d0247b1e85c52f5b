# kemdelta: tests, benches and long runs
CONFIG := signoff/kemdelta.toml
CORNER ?= tt
BENCHES := noise eld stability startup offset power ntf function pins

.PHONY: deps test layout pictures plots signoff modulator model amplitude long jitter spectrum crossings input_cm $(BENCHES) clean

# Python packages in a virtual environment under build/, first on PATH for every recipe and for
# the benches' scripts that signoff starts
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

deps: $(VENV)/installed

$(VENV)/installed: requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --no-cache-dir -r requirements.txt
	touch $@

test: deps
	python3 -m pytest -q tests

# drawn cells, one Magic script each
LAYOUTS := comparator sr_latch retime dac_driver dac_switch dac_resistor
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUTS:%=build/gds/%.gds)
build/gds/sr_latch.gds build/gds/retime.gds build/gds/dac_driver.gds: layout/rows.tcl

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

signoff: deps layout
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# the whole modulator at tt, printing its figures
modulator: deps
	signoff sim $(CONFIG) function ntf power --corner tt --out build/sim/modulator

# one bench at one corner: make eld CORNER=ss_cold
$(BENCHES): deps
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --out build/sim/$@

# loop model at the three corners: its rows, then the long runs, each with its own block runs
CORNERS := tt,ss_cold,ff_hot
model: deps
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j 3 --out build/sim/model

# SNDR against amplitude, -80 to 0 dBFS
amplitude: deps
	signoff sim $(CONFIG) amplitude --corner $(CORNERS) --samples 0 -j 3 --out build/sim/amplitude

# 262,144-cycle records of the tone grid
long: deps
	signoff sim $(CONFIG) long --corner $(CORNERS) --samples 0 -j 3 --out build/sim/long

# SNDR against rms clock jitter at tt
jitter: deps
	signoff sim $(CONFIG) jitter --corner tt --samples 0 --out build/sim/jitter

# datasheet curves from the runs above and the transistor spectrum
plots: deps
	python3 -m kemdelta.plots

# 8192-cycle transistor spectra at tt, tones in bins 41 and 23; record the results in the datasheet
spectrum: deps
	signoff sim $(CONFIG) spectrum spectrum_bin23 --corner tt -j 2 --out build/sim/spectrum

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_hot_lowv,ff_hot_lowv,ff_cold_rchigh,ss_cold_rclow,ss_hot_rclow
crossings: deps
	signoff sim benches/crossings.toml eld stability startup noise ntf --corner $(CROSSINGS) --samples 0 --out build/sim/crossings

# NTF and loop stability across the charge amplifier's output common mode
INPUT_CM := 0.6,0.75,0.9,1.05,1.2
input_cm: deps
	signoff sim $(CONFIG) ntf stability --corner $(CORNERS) --at vcmin=$(INPUT_CM) -j 4 --out build/sim/input_cm

clean:
	rm -rf build
