# kemdelta: tests, benches and long runs
# MODE 2 is the second-order configuration, MODE 3 the third-order one: make modulator MODE=3
MODE ?= 2
ifeq ($(MODE),2)
CONFIG := signoff/kemdelta.toml
CROSSINGS_CONFIG := benches/crossings.toml
SPECTRA := spectrum spectrum_bin23
SIM := build/sim
else ifeq ($(MODE),3)
CONFIG := signoff/kemdelta3.toml
CROSSINGS_CONFIG := benches/crossings3.toml
SPECTRA := spectrum
SIM := build/sim/mode3
else
$(error MODE is $(MODE), and must be 2 or 3)
endif
CORNER ?= tt
BENCHES := noise eld stability startup offset power ntf function pins recovery

.PHONY: deps test layout pictures flow plots signoff modulator model amplitude long jitter spectrum crossings input_cm decimator $(BENCHES) clean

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
LAYOUTS := comparator sr_latch retime dac_driver dac_switch dac_resistor dac_resistor3
GDS := $(LAYOUTS:%=build/gds/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# every target below that simulates a drawn cell depends on both, so that it runs from a fresh clone
SETUP := deps $(GDS)

layout: $(GDS)
build/gds/sr_latch.gds build/gds/retime.gds build/gds/dac_driver.gds: layout/rows.tcl
build/gds/dac_resistor.gds build/gds/dac_resistor3.gds: layout/resistor_rows.tcl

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

# the decimator through the stock OpenROAD flow at the slow and fast corners, printing its figures,
# then its layout picture for doc/
flow:
	bash flow/run.sh
	$(PYTHON_EXE) flow/render.py

signoff: $(SETUP)
	for config in signoff/*.toml; do case $$config in *.limits.toml) ;; *) signoff run $$config || exit 1 ;; esac; done

# the whole modulator at tt, printing its figures
modulator: $(SETUP)
	signoff sim $(CONFIG) function ntf power --corner tt --out $(SIM)/modulator

# one bench at one corner: make eld CORNER=ss_cold (pins in MODE 2 only, recovery in MODE 3 only)
$(BENCHES): $(SETUP)
	signoff sim $(CONFIG) $@ --corner $(CORNER) --samples 0 --out $(SIM)/$@

# loop model at the three corners: its rows, then the long runs, each with its own block runs
CORNERS := tt,ss_cold,ff_hot
model: $(SETUP)
	signoff sim $(CONFIG) model --corner $(CORNERS) --samples 0 -j 3 --out $(SIM)/model

# SNDR against amplitude, -80 to 0 dBFS
amplitude: $(SETUP)
	signoff sim $(CONFIG) amplitude --corner $(CORNERS) --samples 0 -j 3 --out $(SIM)/amplitude

# 262,144-cycle records of the tone grid
long: $(SETUP)
	signoff sim $(CONFIG) long --corner $(CORNERS) --samples 0 -j 3 --out $(SIM)/long

# SNDR against rms clock jitter at tt
jitter: $(SETUP)
	signoff sim $(CONFIG) jitter --corner tt --samples 0 --out $(SIM)/jitter

# datasheet curves from the runs above and the transistor spectrum
plots: deps
	python3 -m kemdelta.plots --mode $(MODE)

# 8192-cycle transistor spectra at tt, tones in bins 41 and 23 (bin 41 alone in MODE 3); record
# the results in the datasheet
spectrum: $(SETUP)
	signoff sim $(CONFIG) $(SPECTRA) --corner tt -j 2 --out $(SIM)/spectrum

# each block's shortest bench at the crossings of the specification's ranges
CROSSINGS := ss_hot_lowv,ff_hot_lowv,ff_cold_rchigh,ss_cold_rclow,ss_hot_rclow
crossings: $(SETUP)
	signoff sim $(CROSSINGS_CONFIG) eld stability startup noise ntf --corner $(CROSSINGS) --samples 0 --out $(SIM)/crossings

# NTF and loop stability across the charge amplifier's output common mode
INPUT_CM := 0.6,0.75,0.9,1.05,1.2
input_cm: $(SETUP)
	signoff sim $(CONFIG) ntf stability --corner $(CORNERS) --at vcmin=$(INPUT_CM) -j 4 --out $(SIM)/input_cm

# decimation filter: the bit-true model's figures, the self-checking RTL bench and the reset test
decimator: deps
	signoff sim signoff/decimator.toml decimator --out build/sim/decimator

clean:
	rm -rf build
