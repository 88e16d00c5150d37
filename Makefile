SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CELLS := TAP C2 LSUP_TSCC LSUP_TSCC_CL LSDN MUTEX2 C2R C2P1 INV_X2 DLYM4 FILL
CORNERS := typ slow
# The kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and removes
# them after loading, so two KLayout runs at once can remove each other's files. Each target gets its own folder.
KLAYOUT_APP = mkdir -p build/tmp/$(notdir $@) && TMPDIR=$(CURDIR)/build/tmp/$(notdir $@) \
    KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
SIGNOFF := signoff run signoff/ubex.toml
TECH_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef

# Each stage prints its wall and CPU time to the log.
stage = TIMEFORMAT="stage $(1): %R s wall, %U s user, %S s sys"; time $(MAKE) --no-print-directory $(1)

.PHONY: all test setup pytest cells views lef liberty verilog pin-access block signoff strawman update-views datasheets width-count study study-compare clamp-study mutex-study tracking macro gate clean

all:
	@$(call stage,setup)
	@$(call stage,cells)
	@$(call stage,views)
	@$(call stage,block)
	@$(call stage,signoff)

# Some tests read the extracted netlists and the Liberty, so pytest follows the views.
test:
	@$(call stage,setup)
	@$(call stage,cells)
	@$(call stage,views)
	@$(call stage,pin-access)
	@$(call stage,block)
	@$(call stage,gate)
	@$(call stage,pytest)
	@$(call stage,signoff)

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

pytest: setup
	$(PY) -m pytest -q tests

# CELLS
cells: $(foreach c,$(CELLS),build/gds/$(c).gds)

build/gds/TAP.gds: layout/tap.py tech/template.py ubex/draw.py | setup
	@mkdir -p $(@D)
	$(PY) layout/tap.py $@

build/gds/FILL.gds: layout/fill.py tech/template.py ubex/draw.py | setup
	@mkdir -p $(@D)
	$(PY) layout/fill.py $@

LCLAYOUT := layout/lclayout_cell.py tech/sg13g2_lclayout.py tech/template.py

define lclayout_rule
build/gds/$(1).gds: $$(LCLAYOUT) cells/$(1)/$(1).cdl | setup
	@mkdir -p $$(@D)
	$$(PY) layout/lclayout_cell.py $$@ --cell $(1)
endef
$(foreach c,C2 C2R C2P1,$(eval $(call lclayout_rule,$(c))))

# INV_X2 is placed by hand with its two fingers on one shared drain, since the Euler
# placer puts Y on the outer diffusions, where its pads join a wire and reach no pin.
build/gds/INV_X2.gds: $(LCLAYOUT) cells/INV_X2/INV_X2.cdl layout/INV_X2.placement.json | setup
	@mkdir -p $(@D)
	$(PY) layout/lclayout_cell.py $@ --cell INV_X2 --placement layout/INV_X2.placement.json

# MUTEX2 is placed by hand, since lclayout's placers do not finish on 20 devices,
# and its latch nodes are labelled for the mutex bench.
build/gds/MUTEX2.gds: $(LCLAYOUT) cells/MUTEX2/MUTEX2.cdl layout/MUTEX2.placement.json | setup
	@mkdir -p $(@D)
	$(PY) layout/lclayout_cell.py $@ --cell MUTEX2 --placement layout/MUTEX2.placement.json --probe n1 --probe n2

# DLYM4 is placed by hand as well, so that each stage's series devices share their diffusion.
build/gds/DLYM4.gds: $(LCLAYOUT) cells/DLYM4/DLYM4.cdl layout/DLYM4.placement.json | setup
	@mkdir -p $(@D)
	$(PY) layout/lclayout_cell.py $@ --cell DLYM4 --placement layout/DLYM4.placement.json

define shifter_rule
build/gds/$(1).gds: layout/shifters.py cells/$(1)/$(1).cdl tech/template.py ubex/draw.py ubex/netlist.py
	@mkdir -p $$(@D)
	$$(KLAYOUT_APP) -r layout/shifters.py -rd cell=$(1) -rd out=$$@
endef
$(foreach c,LSUP_TSCC LSUP_TSCC_CL LSDN,$(eval $(call shifter_rule,$(c))))

# VIEWS
views: lef liberty verilog

lef: $(foreach c,$(CELLS),build/lef/$(c).lef) build/lef/UbexSite.lef

define lef_rule
build/lef/$(1).lef: build/gds/$(1).gds cells/$(1)/$(1).cdl layout/lef.tcl ubex/views.py
	@mkdir -p $$(@D)
	$$(PY) -m ubex.views $(1) --gds $$< --cdl cells/$(1)/$(1).cdl --out $$@
endef
$(foreach c,$(CELLS),$(eval $(call lef_rule,$(c))))

build/lef/UbexSite.lef: ubex/site_lef.py tech/template.py | setup
	@mkdir -p $(@D)
	$(PY) ubex/site_lef.py $@

# PIN ACCESS: OpenROAD reaches every signal pin of every row cell in each orientation
pin-access: lef
	@mkdir -p build/pin_access
	$(PY) -m ubex.pin_access --tech-lef $(TECH_LEF) --site-lef build/lef/UbexSite.lef \
	    --work build/pin_access --report build/pin_access/report.txt $(foreach c,$(CELLS),build/lef/$(c).lef)

# ROUTED BLOCK: every row cell placed and routed by OpenROAD, for the routed check of signoff
BLOCK := UBEX_BLOCK
BLOCK_LEFS := build/lef/UbexSite.lef $(foreach c,$(CELLS),build/lef/$(c).lef)

block: build/block/$(BLOCK).gds

build/block/$(BLOCK).v: flow/block.toml ubex/block.py ubex/pin_access.py signoff/ubex.toml tech/template.py $(BLOCK_LEFS) | setup
	@mkdir -p $(@D)
	$(PY) -m ubex.block --site-lef $(BLOCK_LEFS) --out $(@D)

build/block/$(BLOCK).odb: build/block/$(BLOCK).v flow/block.tcl flow/power.tcl flow/tracks.tcl
	TECH_LEF=$(TECH_LEF) LEFS="$(BLOCK_LEFS)" VERILOG=$< PLACEMENT=build/block/$(BLOCK).place.def \
	    DESIGN=$(BLOCK) OUT=$(@D) openroad -no_init -no_splash -exit flow/block.tcl > $(@D)/openroad.log 2>&1 \
	    || { tail -20 $(@D)/openroad.log; exit 1; }
	cat $(@D)/report.txt

build/block/$(BLOCK).gds: build/block/$(BLOCK).odb flow/merge_gds.py $(foreach c,$(CELLS),build/gds/$(c).gds)
	$(PY) flow/merge_gds.py build/block/$(BLOCK).def --design $(BLOCK) --out $@ --lef $(TECH_LEF) \
	    $(foreach f,$(BLOCK_LEFS),--lef $(f)) $(foreach c,$(CELLS),--gds build/gds/$(c).gds)

# CHARACTERISATION on the netlists that signoff extracts
define extract_rule
build/extracted/$(1).spice: build/gds/$(1).gds cells/$(1)/$(1).cdl
	signoff extract signoff/ubex.toml $(1)
endef
$(foreach c,$(CELLS),$(eval $(call extract_rule,$(c))))

build/char/run.json: $(foreach c,$(CELLS),build/extracted/$(c).spice cells/$(c)/$(c).toml) \
		ubex/characterise.py ubex/logic.py ubex/netlist.py signoff/ubex.limits.toml | setup
	rm -rf build/char
	$(PY) -m ubex.characterise $(CELLS)

liberty: $(foreach k,$(CORNERS),build/lib/ubex_$(k).lib)

build/lib/ubex_%.lib: build/char/run.json ubex/liberty.py ubex/logic.py $(foreach c,$(CELLS),build/gds/$(c).gds)
	$(PY) -m ubex.liberty $(CELLS) --corner $* --out $@

verilog: $(foreach c,$(CELLS),build/verilog/$(c).v)

define verilog_rule
build/verilog/$(1).v: cells/$(1)/$(1).v build/lib/ubex_typ.lib ubex/verilog.py
	$$(PY) -m ubex.verilog $(1) --lib build/lib/ubex_typ.lib --out build/verilog
endef
$(foreach c,$(CELLS),$(eval $(call verilog_rule,$(c))))

datasheets: signoff
	$(PY) -m ubex.datasheet $(CELLS) --lib-dir build/lib --char build/char --out doc/datasheets

update-views: views
	mkdir -p views/lef views/lib views/verilog
	cp build/lef/*.lef views/lef/
	cp build/lib/*.lib views/lib/
	cp build/verilog/*.v views/verilog/

# WIDTH COUNT: lclayout's cells beside one shared-diffusion row of their transistors
LCLAYOUT_CELLS := C2 MUTEX2 C2R C2P1 INV_X2 DLYM4

width-count: $(foreach c,$(LCLAYOUT_CELLS),build/lef/$(c).lef) ubex/width_count.py | setup
	$(PY) -m ubex.width_count $(LCLAYOUT_CELLS) --lef 'build/lef/{cell}.lef' --out build/width_count.md

# SHIFTER STUDY, not part of the build; its tables are committed in doc/
study: setup
	$(PY) -m ubex.shifter_sweep LSUP_TSCC LSDN --table-dir doc

# The comparison runs the extracted LSUP_TSCC, so it waits for the current layout's netlist and LEF.
study-compare: setup build/extracted/LSUP_TSCC.spice build/lef/LSUP_TSCC.lef
	$(PY) -m ubex.shifter_sweep --compare --table-dir doc

# MUTEX STUDY, not part of the build; its tables and plot are committed in doc/
mutex-study: setup build/extracted/MUTEX2.spice
	$(PY) -m ubex.mutex_study

# DLYM4 TRACKING of LSUP_TSCC's slower edge over the supply box, not part of the build; its table is committed in doc/
tracking: setup build/extracted/DLYM4.spice build/extracted/LSUP_TSCC.spice
	$(PY) -m ubex.tracking

# CLAMP STUDY of LSUP_TSCC_CL against LSUP_TSCC at schematic level, not part of the build; its table
# doc/clamp_release.csv is committed, and LSUP_TSCC_CL's datasheet and doc/clamp.rst show it
CLAMP_STUDY := build/clamp_study

clamp-study: setup
	@mkdir -p $(CLAMP_STUDY)
	for c in LSUP_TSCC LSUP_TSCC_CL; do \
	    sed -e 's/^M/X/' -e 's/ m=1 / /' -e '/^\*\.PININFO/d' cells/$$c/$$c.cdl > $(CLAMP_STUDY)/$$c.sp; done
	cp benches/study/clamp_release*.sp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $(CLAMP_STUDY)/
	cd $(CLAMP_STUDY) && for k in typ slow; do \
	    PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b clamp_release_$$k.sp > $$k.log 2>&1 || { tail $$k.log; exit 1; }; done
	$(PY) -m ubex.clamp_study --log typ=$(CLAMP_STUDY)/typ.log --log slow=$(CLAMP_STUDY)/slow.log

# SIGN-OFF
signoff: cells views block macro
	$(SIGNOFF)

# TEMPLATE STRAWMAN, kept for the record in doc/template.rst
strawman:
	@mkdir -p build/strawman
	$(KLAYOUT_APP) -r layout/strawman.py -rd out=build/strawman/strawman.gds
	python3 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py --path=build/strawman/strawman.gds \
	    --topcell=STRAWMAN_ROWS --run_dir=build/strawman/drc --no_density --mp=2

# MACRO NETLISTS
# k stays at one tile until the macro bench chooses it.
K ?= 1
SLICES := 4 8
MACRO_NETLISTS := build/macro/UBEX_CTRL.cdl $(foreach n,$(SLICES),build/macro/UBEX_N$(n).cdl)

macro: $(MACRO_NETLISTS)

$(MACRO_NETLISTS) &: ubex/macro.py ubex/netlist.py $(foreach c,$(CELLS),cells/$(c)/$(c).cdl views/verilog/$(c).v) | setup
	$(foreach n,$(SLICES),$(PY) -m ubex.macro --k $(K) --bits $(n) --out build/macro &&) true

# GATE-LEVEL RUN
gate: build/macro/UBEX_N4.cdl | setup
	rm -rf build/gate
	$(PY) -m ubex.gate --netlist build/macro/UBEX_N4.v --out build/gate

clean:
	rm -rf build
