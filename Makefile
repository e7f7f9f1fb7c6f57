PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all sizing model test signoff check loop ring step-study clean

all: sizing model

# verilog-a of the behavioural loop; openvaf would otherwise tune for the build host's cpu
OPENVAF ?= openvaf
model: build/model/ring.osdi build/model/filter.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	$(OPENVAF) --target_cpu generic $< -o $@

sizing:
	$(PYTHON) sizing/tables.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/major.toml

check: all test signoff

loop:
	signoff sim signoff/major.toml loop --corner tt

ring:
	signoff sim signoff/major.toml ring

# the loop at tt with a 1 ps maximum step, to compare its wander with the 5 ps of the bench
step-study:
	MAJOR_MAX_STEP=1e-12 $(PYTHON) benches/loop.py

clean:
	rm -rf build
