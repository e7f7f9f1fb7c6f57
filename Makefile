PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all sizing test signoff check loop ring clean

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

clean:
	rm -rf build
