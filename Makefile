PYTHON ?= python3
CONFIG := signoff/mamro.toml
TYPICAL := tt_1p20V_27C

.PHONY: all rtl deps test signoff check demo crossings clean

all: rtl

rtl: build/rtl/trim_search.vvp

build/rtl/trim_search.vvp: rtl/trim_search.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: rtl
	$(PYTHON) -m pytest -q

signoff: rtl
	signoff run $(CONFIG)

# the README's test command: build, own tests, sign-off, open rows
check: deps rtl test
	@echo "signoff/pending:"
	@cat signoff/pending
	signoff run $(CONFIG)

# the channel at typical: trim search, then the hit train, plotted
demo: deps rtl
	signoff sim $(CONFIG) train --corner $(TYPICAL)
	$(PYTHON) scripts/plot_train.py build/signoff/mamro.sim.train/spec/train/$(TYPICAL)/hits.txt build/train.png

clean:
	rm -rf build

# crossings of the ranges, outside CI; doc/crossings.rst records the results
crossings: rtl
	signoff sim crossings/mamro_crossings.toml startup stab_csa pedestal stab_shaper sens vsref_step hyst reset_short train --out build/crossings
