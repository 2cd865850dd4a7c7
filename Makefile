# putsinc

CONFIG = signoff/putsinc.toml
comma := ,
space := $(subst ,, )
export PYTHONPATH := $(CURDIR)/python

# Python environment from requirements.txt, made by the first target that needs it. Its
# bin comes first on PATH, so that the benches' post scripts find numpy as well.
SYSTEM_PYTHON ?= $(firstword $(wildcard /usr/bin/python3) python3)
VENV = build/venv
PYTHON = $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: venv core opamp gm cosim flow logic model test sampler signoff tables bench qphase production production-slow running crossings sampler-crossings gds layout plots datasheet clean

venv: $(VENV)/done

$(VENV)/done: requirements.txt
	rm -rf $(VENV)
	$(SYSTEM_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# tests of the reference, the model and every measurement
test: venv
	$(PYTHON) -m pytest -q tests

# phase generator compiled for d_cosim in the benches
cosim: build/cosim/phasegen.vvp

build/cosim/phasegen.vvp: rtl/phasegen.sv benches/phasegen_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -s phasegen_cosim -o $@ $^

# phase generator through the OpenROAD flow, about 1.5 minutes on 2 cores
flow: venv
	$(PYTHON) flow/run.py

# logic bench and reset test in Icarus
logic: venv
	$(PYTHON) tb/run.py

# real-number model against the transistors at one corner: make model CORNER=slow
model: cosim core opamp gm
	signoff sim $(CONFIG) model --corner $(CORNER)

# whole sampler at the typical corner, with the environment, the phase generator and the
# drawn core, opamp and transconductor made first where they are missing
sampler: cosim core opamp gm
	signoff sim $(CONFIG) sampler --corner tt

# one bench at one corner: make bench BENCH=im3 CORNER=slow
BENCH ?= sampler
CORNER ?= tt
bench: cosim core opamp gm
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# whole sign-off run
signoff: cosim core opamp gm
	signoff run $(CONFIG)

# gm/ID tables, committed as generated files
tables: venv
	$(PYTHON) -m putsinc.gmid

# drawn core, opamp and transconductor: kit PCells through KLayout, placement and routing in gdstk,
# then Magic's extraction with each transistor's fingers merged back into one device
KLAYOUT_PATH ?= $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
# The kit's PCell library writes and removes fixed file names in the temporary folder
# when KLayout starts, so two KLayout runs on one machine can break each other. Each
# clone gives KLayout a temporary folder of its own.
KLAYOUT = mkdir -p $(CURDIR)/build/tmp && TMPDIR=$(CURDIR)/build/tmp klayout
gds: venv
	mkdir -p build/layout
	$(KLAYOUT) -zz -r layout/pcells.py -rd out=build/layout/pcells.gds
	$(PYTHON) layout/core.py build/layout/pcells.gds build/layout
	$(KLAYOUT) -zz -r layout/row_pcells.py -rd table=layout/opamp.py -rd out=build/layout/opamp_pcells.gds
	$(PYTHON) layout/opamp.py build/layout/opamp_pcells.gds build/layout spice/opamp.spice
	$(KLAYOUT) -zz -r layout/row_pcells.py -rd table=layout/gm.py -rd out=build/layout/gm_pcells.gds
	$(PYTHON) layout/gm.py build/layout/gm_pcells.gds build/layout spice/gm.spice

layout: gds
	signoff extract layout/magic.toml core opamp gm
	$(PYTHON) -m putsinc.fingers build/extracted/core.spice build/layout/core.spice
	$(PYTHON) -m putsinc.fingers build/extracted/opamp.spice build/layout/opamp.spice spice/opamp.spice
	$(PYTHON) -m putsinc.fingers build/extracted/gm.spice build/layout/gm.spice

# the extracted core that every bench simulates, drawn when it is missing or older than its sources
core: build/layout/core.spice

build/layout/core.spice: layout/pcells.py layout/cells.py layout/core.py layout/magic.toml spice/core.spice \
		python/putsinc/fingers.py
	$(MAKE) layout

# the extracted opamp, drawn the same way
opamp: build/layout/opamp.spice

build/layout/opamp.spice: layout/row_pcells.py layout/rows.py layout/opamp.py layout/magic.toml spice/opamp.spice \
		python/putsinc/fingers.py
	$(MAKE) layout

# the extracted transconductor, drawn the same way
gm: build/layout/gm.spice

build/layout/gm.spice: layout/row_pcells.py layout/rows.py layout/gm.py layout/magic.toml spice/gm.spice \
		python/putsinc/fingers.py
	$(MAKE) layout

# datasheet pictures of the drawn core, opamp and transconductor and of the last signoff run; VALUES may list
# more values.csv files, such as a bench run again with signoff sim
VALUES ?= build/signoff/putsinc/spec/values.csv
plots: venv
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/layout/opamp.gds -rd png=doc/opamp_layout.png
	$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/layout/gm.gds -rd png=doc/gm_layout.png
	$(PYTHON) -m putsinc.plots $(subst $(space),$(comma),$(strip $(VALUES))) doc build/layout/core.spice

# datasheet table of figures from the last whole signoff runs
RUN ?= the last whole signoff run
datasheet: venv
	$(PYTHON) -m putsinc.datasheet --config $(CONFIG) --config signoff/core.toml --config signoff/gm.toml \
		$(foreach file,$(VALUES),--values $(file)) --values build/signoff/core/spec/values.csv \
		--values build/signoff/gm/spec/values.csv \
		--run "$(RUN)" --out doc/datasheet_figures.rst

clean:
	rm -rf build

# trim test with a planted Q-phase lengthening of each sign, about two CPU hours
qphase: cosim core opamp gm
	$(PYTHON) benches/qphase.py

# production trim on the transistors with a planted Q-phase change of each sign, 68 CPU
# minutes for both signs on commit e50004a, with at most three ngspice runs at once
production: cosim core opamp gm
	signoff sim benches/production.toml production --corner tt --samples 0 --at=q_stretch=1e-10 \
		--out build/production/plus
	signoff sim benches/production.toml production --corner tt --samples 0 --at=q_stretch=-1e-10 \
		--out build/production/minus
	$(PYTHON) benches/production.py --summary build/production/plus build/production/minus

# the same procedure at slow on the first two mismatch seeds, with no planted change,
# six ngspice runs at once
production-slow: cosim core opamp gm
	signoff sim benches/production.toml production --corner slow --samples 2 -j 2 \
		--out build/production/slow

# 100 windows of the running sampler from a settled start, about an hour of CPU
running: cosim core opamp gm
	signoff sim benches/running.toml running --corner $(CORNER) --out build/running_$(CORNER)

# sampler at the eight crossings of process, supply and temperature and at slow_hot (wcs
# passives), for start-up, lag and running image, outside CI; 21 to 26 minutes a corner
# on one core in the pinned CI run
SAMPLER_CROSSINGS = slow_hot ss_cold ss_low_hot ss_high_cold ss_high_hot ff_low_cold ff_low_hot \
	ff_high_cold ff_high_hot
JOBS ?= 2
sampler-crossings: cosim core opamp gm
	printf '%s\n' $(SAMPLER_CROSSINGS) | xargs -P $(JOBS) -I CORNER \
		signoff sim benches/crossings.toml sampler --corner CORNER -j 1 --out build/crossings/sampler_CORNER

# block benches and alias at the crossings of the operating ranges, outside CI
CROSSINGS = ss_cold ff_hot_low ss_bcs_low ss_bcs_high ff_wcs_low ff_wcs_high
CROSSING_BENCHES = im3 gm_loop phdrv trimslice integrator_loop cmfb_loop rotswitch noise alias
crossings: cosim core opamp gm
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
		signoff sim benches/crossings.toml $$bench --corner $$corner -j 1 \
			--out build/crossings/$${bench}_$$corner || status=1; \
	done; done; exit $$status
