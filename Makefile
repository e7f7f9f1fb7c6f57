PYTHON ?= python3
export PYTHONPATH := $(CURDIR)

.PHONY: all sizing test signoff loop clean

all: sizing

sizing:
	$(PYTHON) sizing/tables.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/major.toml

loop:
	signoff sim signoff/major.toml loop --corner tt

clean:
	rm -rf build
