CONFIG := signoff/lowpass.toml
CORNERS := tt ss_cold ff_hot
PYTHON ?= python3

.PHONY: all rtl gmid typical comparator test unit signoff clean

# build everything from source
all: rtl

rtl: build/rtl/trim_sar.vvp

build/rtl/trim_sar.vvp: rtl/trim_sar.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# gm/ID tables of the kit's devices at the three corners
gmid: $(foreach c,$(CORNERS),build/gmid/$(c).csv)

build/gmid/%.csv: tools/gmid.py
	signoff sim $(CONFIG) gmid --corner $*
	mkdir -p build/gmid
	cp build/signoff/lowpass.sim.gmid/spec/gmid/$*/gmid.csv $@
	mkdir -p build/headers
	cp build/signoff/lowpass.sim.gmid/spec/gmid/$*/header.spice build/headers/$*.spice

# the trimmed filter at the typical corner
typical: all
	signoff sim $(CONFIG) trim --corner tt

# comparator flip point with the residue swept around a 0.4 V reference, every corner
comparator:
	@for corner in $(CORNERS); do \
	  signoff sim $(CONFIG) comparator --corner $$corner --out build/signoff/comparator.$$corner || exit 1; \
	done

# what CI runs
test: all unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  echo "signoff run $$config"; signoff run $$config || status=1; \
	done; echo "Open items (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build
