PYTHON ?= python3
PDK_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/mamro.toml
BLOCKS := disc idac5
CONFIGS := $(BLOCKS:%=signoff/%.toml) $(CONFIG)
TYPICAL := tt_1p20V_27C

# one thread for numpy's linear algebra in every script and bench: the threads of a parallel
# BLAS spin while they wait, and took pytest from 10 s to 360 s of CPU on eight cores
export OMP_NUM_THREADS := 1
export OPENBLAS_NUM_THREADS := 1

.PHONY: all rtl layout centroid pictures model-pictures deps test signoff check demo crossings powerup powerup_20p powerup_30p clean

all: rtl layout

rtl: build/rtl/trim_search.vvp

build/rtl/trim_search.vvp: rtl/trim_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

# drawn blocks
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	mkdir -p $(dir $@)
	$(PDK_PYTHON) $< $@

centroid: layout
	$(PYTHON) scripts/centroid.py build/gds/idac5.gds --top idac5 \
		--array unit:ref=16,b0=1,b1=2,b2=4,b3=8,b4=16
	$(PYTHON) scripts/centroid.py build/gds/disc.gds --top disc \
		--array pair:a=4,b=4 --array load:a=2,b=2

pictures: layout
	$(PYTHON) scripts/plot_layout.py build/gds/disc.gds doc/disc_layout.png --width 600
	$(PYTHON) scripts/plot_layout.py build/gds/idac5.gds doc/idac5_layout.png --width 600

# the model bench at typical, then the datasheet's pulses, S-curves and threshold spread
model-pictures: deps layout
	signoff sim $(CONFIG) model --corner $(TYPICAL) --out build/model
	$(PYTHON) -m scripts.plot_model build/model/spec/model/$(TYPICAL) "model bench, $(TYPICAL)" doc

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: rtl
	$(PYTHON) -m pytest -q

# every configuration is run, and the first failure is reported at the end
signoff: rtl layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# the README's test command: build, own tests, centroid check, sign-off, open rows
check: deps rtl layout test centroid
	@echo "signoff/pending:"
	@cat signoff/pending
	@$(MAKE) --no-print-directory signoff

# the channel at typical: trim search, then the hit train, plotted
demo: deps rtl layout
	signoff sim $(CONFIG) train --corner $(TYPICAL)
	$(PYTHON) scripts/plot_train.py build/signoff/mamro.sim.train/spec/train/$(TYPICAL)/hits.txt build/train.png

clean:
	rm -rf build

# crossings of the ranges, outside CI; doc/crossings.rst records the results
crossings: rtl layout
	signoff sim crossings/mamro_crossings.toml startup stab_csa pedestal stab_shaper sens vsref_step hyst reset_short train --out build/crossings

# shout's baseline after power-up with a 20 pF and a 30 pF pad, outside CI; the datasheet's
# wait before the trim search comes from these runs
powerup: powerup_20p powerup_30p

powerup_20p: layout
	signoff sim benches/powerup.toml powerup --out build/powerup

powerup_30p: layout
	signoff sim benches/powerup.toml powerup --at cdet=30p --out build/powerup_30p
