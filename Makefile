PYTHON ?= .venv/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
export TMPDIR := /tmp

.PHONY: all build netlists venv params bits sequencer layout layout-png loop crossings sweeps spectrum plots test pytest \
        signoff clean

all: netlists loop

build: params bits sequencer layout

# the committed netlists are copies of what build/ holds, and [[rebuilt]] holds them equal
netlists: build
	cp build/params/values.param netlist/values.param
	cp build/params/values.svh model/values.svh
	cp build/sequencer/sequencer.sp netlist/sequencer.sp
	cp build/bits/dynerr_bits.inc benches/dynerr_bits.inc

venv: .venv/bin/python

.venv/bin/python:
	python3 -m venv .venv
	.venv/bin/pip install --quiet numpy scipy control matplotlib pytest

params: venv
	mkdir -p build/params
	$(PYTHON) -m essfir.coefficients --write build/params/values.param --model build/params/values.svh

# the dynamic-error bench's bitstream, recorded from the model at nominal figures
bits: venv
	mkdir -p build/bits
	$(PYTHON) -m essfir.bitstream --write build/bits/dynerr_bits.inc

sequencer:
	sh synth/build.sh

# klayout.db needs the kit's technology and PCells, which only $(PYTHON_EXE) can load
PYTHON_EXE ?= $(error PYTHON_EXE is not set, it must name a Python with the klayout module)
PDK_ROOT ?= $(error PDK_ROOT is not set)

layout:
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(PYTHON_EXE) layout/firdac.py build/layout/firdac.gds

layout-png: layout
	klayout -zz -r layout/firdac_png.py -rd source=build/layout/firdac.gds -rd target=doc/firdac-layout.png

loop: venv
	signoff sim signoff/essfir.toml loop --corner tt

# the block benches and the loop at the crossings of the supply, temperature, process and
# passive ranges, on the schematics, outside make test
CROSSINGS := slow_cold_typ,fast_hot_low,ss_bcs,ff_wcs

crossings: venv
	@status=0; \
	signoff sim signoff/scratch/crossings.toml ota1 ota2 comp compdelay bias pd dac dacref cdac --corner $(CROSSINGS) --schematic -j 3 || status=1; \
	signoff sim signoff/scratch/crossings.toml loop --corner ss_bcs,ff_wcs --schematic -j 2 || status=1; \
	exit $$status

# the model's long records at tt, outside make test: SNDR against level, random tap weights and
# clock jitter, written to doc/model-sweeps.md and doc/sndr-level.csv
sweeps: venv
	signoff sim signoff/scratch/sweeps.toml sweeps --corner tt --out build/sweeps

# the whole macro converting a sine on transistors beside the model, outside make test: two tones
# on the extracted and the schematic core at reltol 1e-3, and one tone at 1e-4 for the simulator's
# floor, about 1.5 and 3 hours of cpu a run (doc/loop-spectrum.md)
spectrum: venv layout
	@mkdir -p build/spectrum; status=0; \
	signoff sim signoff/scratch/spectrum.toml spectrum spectrum_floor --corner tt -j 2 \
	  --out build/spectrum/extracted > build/spectrum/extracted.log 2>&1 & extracted=$$!; \
	signoff sim signoff/scratch/spectrum.toml spectrum --corner tt --schematic \
	  --out build/spectrum/schematic > build/spectrum/schematic.log 2>&1 & schematic=$$!; \
	wait $$extracted || status=1; wait $$schematic || status=1; \
	cat build/spectrum/extracted.log build/spectrum/schematic.log; exit $$status

# the datasheet's curves from fresh runs at tt, outside make test; the level curve reads the table
# of make sweeps
plots: venv
	signoff sim signoff/essfir.toml model ota1 ota2 loop --corner tt -j 4 --out build/plots
	$(PYTHON) doc/plots.py --model build/plots --ota build/plots --loop build/plots \
	  --level doc/sndr-level.csv --out doc

pytest: venv
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, because the loop's long runs leave cores idle late in essfir.
# their cores add up to about the machine's eight: with eight each, sixteen runs shared the machine,
# the longest at half a core each, and the dynamic-error record at tt and the loop at ff_hot ran
# past their time-outs
CORES_essfir := 6
CORES_firdac := 4
cores = $(or $(CORES_$(basename $(notdir $(1)))),2)

signoff:
	@mkdir -p build/logs; status=0; pids=""; \
	$(foreach config,$(CONFIGS),signoff run -j $(call cores,$(config)) $(config) \
	  > build/logs/$(basename $(notdir $(config))).log 2>&1 & pids="$$pids $$!"; ) \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "signoff/pending:"; cat signoff/pending; exit $$status

test: build pytest signoff

clean:
	rm -rf build
