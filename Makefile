PYTHON312 ?= $(PYENV_ROOT)/versions/3.12.1/bin/python
VENV := build/venv
PY := $(VENV)/bin/python
GENERATED := build/generated
UV ?= uv
# Workers for the stages that run in parallel, one a core this process may use
JOBS ?= $(shell nproc)
export UV_CACHE_DIR ?= $(CURDIR)/build/uv-cache

SOURCES := $(wildcard axrail/*.py axrail/*/*.py) axrail/layout/slice.toml $(wildcard cells/*.sp)
LAYOUTS := $(wildcard views/layout/*.py)
# Cells with devices; a row of taps or fill has nothing for the kit's LVS to compare
LOGIC_CELLS := $(filter-out axrail_tap axrail_fill_%,$(notdir $(basename $(LAYOUTS))))

.PHONY: all env generated views gds build kit-lvs balance pex-compare char models derived test signoff clean review neighbours disable-arcs disable-arcs-doc tiler least-energy

all:
	$(MAKE) --no-print-directory generated
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory gds models
	$(MAKE) --no-print-directory views
	$(MAKE) --no-print-directory derived
	$(MAKE) --no-print-directory views

# ENVIRONMENT
$(VENV)/ready: pyproject.toml
	$(UV) venv -q --allow-existing -p $(PYTHON312) $(VENV)
	$(UV) pip install -q --python $(VENV)/bin/python -r pyproject.toml
	$(UV) pip install -q --python $(VENV)/bin/python --no-deps ihp-gdsfactory==2.0.1
	touch $@

env: $(VENV)/ready

# VIEWS
# Views are generated under build/ and copied into the tree only by `make views`,
# so signoff's rebuilt check compares the committed copies with fresh ones.
$(GENERATED)/ready: $(VENV)/ready $(SOURCES)
	rm -rf $(GENERATED)/views/layout $(GENERATED)/views/cdl $(GENERATED)/views/lef $(GENERATED)/doc $(GENERATED)/drawn
	$(PY) -m axrail.layout.views $(GENERATED) --jobs $(JOBS)
	touch $@

generated: $(GENERATED)/ready

views: $(GENERATED)/ready
	cp -r $(GENERATED)/views/. views/
	cp -r $(GENERATED)/doc/. doc/

# LAYOUT
build/gds/ready: $(VENV)/ready $(LAYOUTS)
	rm -rf build/gds
	$(PY) -m axrail.layout.gds build/gds $(LAYOUTS)
	touch $@

gds: build/gds/ready

build: generated gds

# KIT LVS
# Each logic cell between two taps, through the kit's own KLayout LVS. A listed miss stands in
# signoff/pending with its reason, and the run fails if it ever matches.
KIT_LVS_MISSES := axrail_sdmlps_1
build/kit_lvs/ready: build/gds/ready $(wildcard views/cdl/*.cdl)
	$(PY) -m axrail.studies.kit_lvs --gds build/gds --cdl views/cdl --out build/kit_lvs \
	    --workers $(JOBS) $(KIT_LVS_MISSES:%=--listed-miss %) $(LOGIC_CELLS)
	touch $@

kit-lvs: build/kit_lvs/ready

# RAIL BALANCE
# Every drawn cell with pair hints, extracted by signoff as drawn and mirrored
DUAL_RAIL := $(filter $(LOGIC_CELLS),$(notdir $(basename $(shell grep -l '^\* pair' cells/*.sp))))

build/balance/ready: build/gds/ready
	@for cell in $(DUAL_RAIL); do \
	    for side in drawn mirrored; do \
	        gds=build/gds; [ $$side = mirrored ] && gds=build/gds/mirrored; \
	        signoff extract signoff/axrail.toml $$cell -D gds=$$gds --to build/balance/$$side \
	            --out build/balance/$$side/log > /dev/null || exit 1; \
	    done; \
	    $(PY) -m axrail.studies.balance $$cell --netlist build/balance/drawn/$$cell.spice \
	        --mirrored build/balance/mirrored/$$cell.spice --table || exit 1; \
	done
	touch $@

balance: build/balance/ready

# SECOND EXTRACTION
# klayout-pex (2.5D engine) beside Magic on Out and Outbar of the SDMLp cell
KPEX_VENV := build/kpex-venv
KPEX_RUN := build/pex_compare

$(KPEX_VENV)/ready:
	$(UV) venv -q --allow-existing -p $(PYTHON312) $(KPEX_VENV)
	$(UV) pip install -q --python $(KPEX_VENV)/bin/python klayout-pex==0.6.12
	touch $@

$(KPEX_RUN)/ready: $(KPEX_VENV)/ready build/gds/ready
	rm -rf $(KPEX_RUN)
	signoff extract signoff/axrail.toml axrail_sdmlp_1 --to $(KPEX_RUN)/magic --out $(KPEX_RUN)/magic/log > /dev/null
	$(KPEX_VENV)/bin/kpex extract --pdk ihp_sg13g2 --2.5D --threads 1 --gds build/gds/axrail_sdmlp_1.gds \
	    --schematic views/cdl/axrail_sdmlp_1.cdl --cell axrail_sdmlp_1 --out-dir $(KPEX_RUN)/kpex \
	    > $(KPEX_RUN)/kpex.log 2>&1 || { tail -20 $(KPEX_RUN)/kpex.log; exit 1; }
	$(PY) -m axrail.studies.pex_compare axrail_sdmlp_1 --magic $(KPEX_RUN)/magic/axrail_sdmlp_1.spice \
	    --other $(KPEX_RUN)/kpex/axrail_sdmlp_1__axrail_sdmlp_1/axrail_sdmlp_1_k25d_pex_netlist.spice \
	    --gds build/gds/axrail_sdmlp_1.gds
	touch $@

pex-compare: $(KPEX_RUN)/ready

# CHARACTERISATION
# Our own ngspice runs on the netlists that signoff extracts, one worker a core

build/extracted/ready: build/gds/ready
	signoff extract signoff/axrail.toml $(LOGIC_CELLS) --to build/extracted --out build/extracted/log > /dev/null
	touch $@

# What characterisation reads besides the netlists
CHAR_SOURCES := $(addprefix axrail/,__init__.py models/characterise.py models/logic.py layout/netlist.py) signoff/axrail.toml \
    signoff/axrail.limits.toml $(wildcard cells/*.sp)
build/char/%/ready: build/extracted/ready $(CHAR_SOURCES)
	$(PY) -m axrail.models.characterise $(LOGIC_CELLS) --corner $* --workers $(JOBS)
	touch $@

char: build/char/tt/ready build/char/ss/ready

# Liberty from the runs; Verilog and datasheets from the committed Liberty, so they rebuild exactly
$(GENERATED)/models.ready: build/char/tt/ready build/char/ss/ready build/balance/ready
	rm -rf $(GENERATED)/views/lib $(GENERATED)/views/figures
	# Both cells at once, each waited for, so either one failing stops the stage
	pids=; for cell in axrail_sdmlp_1 axrail_sdmlps_1; do \
	    $(PY) -m axrail.models.dynamic --cell $$cell --figures $(GENERATED)/views/figures \
	        --balance build/balance/drawn/$$cell.spice build/balance/mirrored/$$cell.spice & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || exit 1; done
	$(PY) -m axrail.models.liberty $(GENERATED)/views/lib $(LOGIC_CELLS)
	touch $@

models: $(GENERATED)/models.ready

$(GENERATED)/derived.ready: $(VENV)/ready $(SOURCES) $(wildcard views/lib/*/*.lib views/lef/*.lef views/figures/*)
	rm -rf $(GENERATED)/views/verilog $(GENERATED)/views/datasheet
	$(PY) -m axrail.models.verilog $(GENERATED)/views/verilog $(LOGIC_CELLS)
	$(PY) -m axrail.models.datasheet $(GENERATED)/views/datasheet $(LOGIC_CELLS)
	touch $@

derived: $(GENERATED)/derived.ready

# TESTS AND SIGN-OFF
# Each stage before the tests leaves a stamp, so a stage that CI has run is not run again here
test: build kit-lvs pex-compare models derived block disable-arcs
	$(PY) -m pytest -q --durations=30
	$(MAKE) --no-print-directory signoff

signoff:
	signoff run signoff/axrail.toml

clean:
	rm -rf build

# SECOND REVIEW
# Schematic decks for the review's cases, each run in its own folder with the kit's .spiceinit
REVIEW_DECKS := $(wildcard benches/review/*.sp)

review:
	@for deck in $(REVIEW_DECKS); do \
	    run=build/review/$$(basename $$deck .sp); \
	    rm -rf $$run && mkdir -p $$run && cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/; \
	    echo "=== $$deck"; \
	    (cd $$run && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/$$deck > ngspice.log 2>&1) || { cat $$run/ngspice.log; exit 1; }; \
	    grep -E '^[a-z_]+ = ' $$run/ngspice.log || { echo "$$deck printed no figure"; exit 1; }; \
	done

# ROUTED BLOCK
# OpenROAD-flow-scripts in a run folder of its own, on a copy of the kit platform that takes our
# site, cells, tracks and tap policy from block/platform
FLOW_HOME ?= /opt/orfs/flow
BLOCK_RUN := build/block
BLOCK_PLATFORM := $(BLOCK_RUN)/platform
BLOCK_RESULTS := $(BLOCK_RUN)/results/ihp-sg13g2/axrail_block/base
BLOCK_CELLS := $(shell sed -n 's/^ROW_CELLS := //p' block/platform/config.mk)
KIT_PLATFORM_FILES := pdn.tcl setRC.tcl fastroute.tcl sg13g2.lyt sg13g2.map

# Platform copy into the folder given as the argument, emptied first
define copy_platform
rm -rf $(1) && mkdir -p $(1)/lef
cp $(addprefix $(FLOW_HOME)/platforms/ihp-sg13g2/,$(KIT_PLATFORM_FILES)) block/platform/* $(1)/
cp $(FLOW_HOME)/platforms/ihp-sg13g2/IHP_rcx_patterns.rules $(1)/rcx_patterns.rules
cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef $(1)/lef/
cp views/lef/axrail_slice.lef $(BLOCK_CELLS:%=views/lef/%.lef) $(1)/lef/
endef

# The same copy for a flow run outside the block, such as tests/test_flow_synth.py
.PHONY: platform
platform:
	$(if $(PLATFORM_COPY),,$(error name the copy's folder with PLATFORM_COPY=))
	$(call copy_platform,$(PLATFORM_COPY))

$(BLOCK_RUN)/ready: build/gds/ready $(wildcard block/* block/platform/* views/lef/*.lef views/lib/*.lib)
	rm -rf $(BLOCK_RUN)
	$(call copy_platform,$(BLOCK_PLATFORM))
	@start=$$(date +%s); \
	TMPDIR=/tmp timeout 600 $(MAKE) --no-print-directory -C $(BLOCK_RUN) -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/$(BLOCK_RUN) \
	    PLATFORM_DIR=$(CURDIR)/$(BLOCK_PLATFORM) NUM_CORES=$$(nproc) > $(BLOCK_RUN)/flow.log 2>&1 \
	    || { tail -30 $(BLOCK_RUN)/flow.log; exit 1; }; \
	echo "block flow: $$(( $$(date +%s) - start )) s wall on $$(nproc) cores, log in $(BLOCK_RUN)/flow.log"
	cp $(BLOCK_RESULTS)/6_final.odb $(BLOCK_RESULTS)/6_final.gds $(BLOCK_RUN)/
	$(PY) -m axrail.block.block_counts block/axrail_block.v $(BLOCK_RUN)/6_final.odb
	$(PY) -m axrail.block.margins --netlist $(BLOCK_RESULTS)/6_final.v --spef $(BLOCK_RESULTS)/6_final.spef \
	    --sdc $(BLOCK_RESULTS)/6_final.sdc
	$(PY) -m axrail.block.pairs $(BLOCK_RESULTS)/6_final.spef
	$(PY) -m axrail.block.routed_deck --verilog $(BLOCK_RESULTS)/6_final.v --spef $(BLOCK_RESULTS)/6_final.spef \
	    --out $(BLOCK_RUN)/routed_proof.sp
	touch $@

.PHONY: block
block: $(BLOCK_RUN)/ready

# KIT NEIGHBOURS
# Our cells and the kit's, extracted by signoff and characterised alike at one grid point
neighbours: build/gds/ready
	$(PY) -m axrail.studies.neighbours --workers $(JOBS)

# TILER
# The proof case's block: its Verilog and placement hint, its bench with each SDMLp cell, and the routed
# block's Verilog and rows, all under build/. signoff's rebuilt check compares all but the first two with
# the committed copies.
tiler: $(VENV)/ready
	$(PY) -m axrail.tiler.tiler tests/cases/tiler/proof.pla --all-orders --brute-force \
	    --verilog build/tiler/proof.v --bench build/tiler/tiler_proof.sp --block build/tiler/axrail_block.v
	$(PY) -m axrail.tiler.tiler tests/cases/tiler/proof.pla --all-orders --cell axrail_sdmlps_1 \
	    --bench build/tiler/tiler_proof_sdmlps.sp

# THREE-STATE DISABLE ARCS
# The kit's tri-state cells through our own disable runs, beside the disable tables of the kit's Liberty
# tests/test_disable_arcs.py judges its results. The note is written under build/ and copied into doc/
# only by `make disable-arcs-doc`, so signoff's rebuilt check compares the committed copy with a fresh one.
build/disable_arcs/ready: $(VENV)/ready $(wildcard axrail/*.py axrail/*/*.py)
	$(PY) -m axrail.studies.disable_arcs --workers $(JOBS) --doc build/disable_arcs/disable_arcs.md
	touch $@

disable-arcs: build/disable_arcs/ready

disable-arcs-doc: build/disable_arcs/ready
	cp build/disable_arcs/disable_arcs.md doc/

# LEAST ENERGY
# 27 candidates for each SDMLp cell: three widths of the pass devices, of the pre-discharge devices
# and of the output inverter. Not run in CI; doc/budgets.md gives its time.
SWEEP_COUNT := 54
least-energy: $(VENV)/ready
	rm -rf build/sweep
	$(PY) -m axrail.studies.sweep --count $(SWEEP_COUNT) --workers $(JOBS) --report doc/least_energy.md
