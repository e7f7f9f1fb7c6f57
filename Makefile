PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
LOCK_POINT_TT ?= 4,0.351

.PHONY: all sizing test signoff check loop ring step-study handover clean

all: sizing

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

# the loop at tt with a 1 ps maximum step, to compare its wander with the 3 ps of the bench
step-study:
	MAJOR_MAX_STEP=1e-12 $(PYTHON) benches/loop.py

# acquisition, handover and lock on transistors at tt, over 30 minutes of one core, so not in CI
handover:
	MAJOR_CORNER=tt MAJOR_LOCK_POINT=$(LOCK_POINT_TT) $(PYTHON) benches/loop.py handover

clean:
	rm -rf build
