PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all build netlists venv params sequencer loop test pytest signoff clean

all: netlists loop

build: params sequencer

# the committed netlists are copies of what build/ holds, and [[rebuilt]] holds them equal
netlists: build
	cp build/params/values.param netlist/values.param
	cp build/sequencer/sequencer.sp netlist/sequencer.sp

venv: .venv/bin/python

.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy scipy control matplotlib pytest

params: venv
	mkdir -p build/params
	$(PYTHON) -m essfir.coefficients --write build/params/values.param

sequencer:
	sh synth/build.sh

loop: venv
	signoff sim signoff/essfir.toml loop --corner tt

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: build pytest signoff

clean:
	rm -rf build
