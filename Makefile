CONFIG := signoff/kenduo.toml
BENCH ?= conv
PYTHON_EXE ?= python3
CORNER ?= tt

.PHONY: conv sim test unit rtl layout signoff clean

# main job: the conv bench at the typical corner
conv: rtl
	signoff sim $(CONFIG) conv --corner tt

# one bench at one corner, e.g. make sim BENCH=cmfb CORNER=slow
sim: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# what CI runs
test:
	.ci/run

# test logic for the d_cosim benches
rtl: build/rtl/test_ctrl.vvp

build/rtl/test_ctrl.vvp: rtl/test_ctrl.sv
	mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# drawn mixer core
layout: build/layout/mixer_core.gds

build/layout/mixer_core.gds: layout/core.py
	mkdir -p build/layout
	$(PYTHON_EXE) layout/core.py $@

unit:
	python3 -m unittest discover -s tests -p 'test_*.py' -v

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf build
