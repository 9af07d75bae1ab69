# AGIL: build every cell from source (`make`) and run the tests (`make test`).
# Both first install what they use (`make setup`, idempotent).

# the built cells in build order: the list of checks/cells.py (tests/test_array.py)
CELLS      := cml_latch cml_dff gilbert_gain
# the cells with timing arcs, in the Liberty files: checks/cells.py LIBERTY
LIBERTY_CELLS := cml_latch cml_dff
BUILD      := build
PDK_ROOT   ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PY         := python3
VENV       := $(BUILD)/venv
KPEX_VENV  := $(BUILD)/kpex-venv
AGIL       := $(BUILD)/bin/agil
KLAYOUT    := klayout -zz -r
# pinned versions of what the project installs from PyPI
PYTEST_VER := 8.3.4
XDIST_VER  := 3.6.1
EXECNET_VER := 2.1.1
KPEX_VER   := 0.6.12
# the datasheets' page (checks/datasheet.py): matplotlib and what it pulls in
# that the machine's Python does not have (numpy, pyparsing, python-dateutil)
MPL_VER    := 3.11.2
MPL_DEPS   := contourpy==1.3.3 cycler==0.12.1 fonttools==4.69.1 kiwisolver==1.5.1 pillow==13.0.0
PY312      ?= /root/.pyenv/versions/3.12.1/bin/python
JOBS       ?= 2
# Cells whose inputs do not depend on each other build side by side, each
# in its own folder; a cell's own steps keep their order (their prerequisites).
MAKEFLAGS  += -j$(JOBS)
# Each build step runs through the step timer: build/times.txt gets the wall
# time of every step of every cell (`make ci-time` prints them).
TIMED       = $(PY) -m checks.citime step --log $(BUILD)/times.txt --cell $(1) --step $(2) --

.PHONY: all setup test cells block liberty liberty-update unmet clean spec ci-time $(CELLS)
.DELETE_ON_ERROR:

all: setup cells liberty block
	@$(PY) -m checks.unmet --build $(BUILD)

cells: $(CELLS)

# ---- set-up: apt packages, the test venv, the klayout-pex venv, the C++ build
APT_PKGS := build-essential cmake libboost-dev libboost-graph-dev libgtest-dev iverilog poppler-utils
setup: $(BUILD)/.apt $(VENV)/.ok $(VENV)/.plot $(KPEX_VENV)/.ok $(AGIL)

$(BUILD)/.apt:
	@mkdir -p $(BUILD)
	@if ! dpkg -s $(APT_PKGS) >/dev/null 2>&1; then \
	  apt-get update -qq && DEBIAN_FRONTEND=noninteractive apt-get install -y -qq $(APT_PKGS); fi
	@touch $@

$(VENV)/.ok: $(BUILD)/.apt
	$(PY) -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python -m pip install -q pytest==$(PYTEST_VER) pytest-xdist==$(XDIST_VER) execnet==$(EXECNET_VER)
	@touch $@

# its own mark, so that a venv made before the datasheets gets it too
$(VENV)/.plot: $(VENV)/.ok
	$(VENV)/bin/python -m pip install -q matplotlib==$(MPL_VER) $(MPL_DEPS)
	@touch $@

$(KPEX_VENV)/.ok:
	$(PY312) -m venv $(KPEX_VENV)
	$(KPEX_VENV)/bin/python -m pip install -q klayout-pex==$(KPEX_VER)
	@touch $@

$(AGIL): $(BUILD)/.apt $(shell find parsers placer router writer agil -name '*.cpp' -o -name '*.h' 2>/dev/null) CMakeLists.txt
	cmake -S . -B $(BUILD)/cmake -DCMAKE_BUILD_TYPE=Release >/dev/null
	cmake --build $(BUILD)/cmake -j$(JOBS)

# ---- one cell, from its hand schematic, placement and the template to signed-off views
# Every process that loads the kit's PCell library gets a temporary folder of
# its own (TMPDIR under build/C/tmp): the library writes into it while it
# loads, and cells build side by side (checks/kitrun.py).
define CELL_RULES
$(1): $(BUILD)/$(1)/datasheet.pdf

$(BUILD)/$(1)/devices.txt: cells/$(1)/$(1).spice $(AGIL)
	@mkdir -p $$(@D)
	$(call TIMED,$(1),devices) $(AGIL) devices $$< > $$@

$(BUILD)/$(1)/footprints.txt: $(BUILD)/$(1)/devices.txt klayout/footprints.py
	@mkdir -p $(BUILD)/$(1)/tmp/footprints
	TMPDIR=$(CURDIR)/$(BUILD)/$(1)/tmp/footprints $(call TIMED,$(1),footprints) $(KLAYOUT) klayout/footprints.py -rd devices=$$< -rd out=$$@

# the DC current into every terminal and port at the six proof points and
# every logic state (ngspice on the hand schematic): the router sizes its
# wires and vias for them, the electromigration gate judges the drawn layout
$(BUILD)/$(1)/currents/currents.txt: cells/$(1)/$(1).spice $(wildcard benches/*.py) readers/spec.py spec/spec.yaml
	$(call TIMED,$(1),currents) $(PY) -m benches.currents --cell $(1) --netlist cells/$(1)/$(1).spice --out $(BUILD)/$(1)/currents --jobs $(JOBS)

$(BUILD)/$(1)/layout.txt: cells/$(1)/$(1).spice cells/$(1)/$(1).place template/slice.tmpl $(BUILD)/$(1)/footprints.txt $(BUILD)/$(1)/currents/currents.txt $(AGIL)
	$(call TIMED,$(1),layout) $(AGIL) layout --netlist cells/$(1)/$(1).spice --place cells/$(1)/$(1).place \
	  --template template/slice.tmpl --footprints $(BUILD)/$(1)/footprints.txt \
	  --currents $(BUILD)/$(1)/currents/currents.txt --out $$@ --match $(BUILD)/$(1)/match.txt

$(BUILD)/$(1)/$(1).gds: $(BUILD)/$(1)/layout.txt klayout/assemble.py
	@mkdir -p $(BUILD)/$(1)/tmp/assemble
	TMPDIR=$(CURDIR)/$(BUILD)/$(1)/tmp/assemble $(call TIMED,$(1),assemble) $(KLAYOUT) klayout/assemble.py -rd layout=$$< -rd gds=$$@

$(BUILD)/$(1)/signoff.ok: $(BUILD)/$(1)/$(1).gds spec/spec.yaml $(KPEX_VENV)/.ok
	$(call TIMED,$(1),signoff) $(PY) -m checks.signoff --cell $(1) --build $(BUILD)/$(1) --jobs $(JOBS)
	@touch $$@

# the one-page datasheet from what the sign-off wrote (signoff.json, the GDS,
# the delay bench's raw files), read back before it is kept
$(BUILD)/$(1)/datasheet.pdf: $(BUILD)/$(1)/signoff.ok checks/datasheet.py checks/report.py $(VENV)/.plot
	@mkdir -p $(BUILD)/$(1)/tmp/datasheet
	TMPDIR=$(CURDIR)/$(BUILD)/$(1)/tmp/datasheet MPLCONFIGDIR=$(CURDIR)/$(BUILD)/$(1)/tmp/datasheet \
	  $(call TIMED,$(1),datasheet) $(VENV)/bin/python -m checks.datasheet --cell $(1) --build $(BUILD)/$(1) --out $$@

# the Liberty tables of a signed-off cell, on its merged extracted netlist
$(BUILD)/$(1)/char/char.json: $(BUILD)/$(1)/signoff.ok $(wildcard benches/*.py) readers/spec.py spec/spec.yaml
	$(call TIMED,$(1),char) $(PY) -m benches.char --cell $(1) --pex $(BUILD)/$(1)/pex/pex.json --out $(BUILD)/$(1)/char --jobs $(JOBS)

# the second bench, on the values of the regenerated Liberty files
$(BUILD)/$(1)/resim/resim.json: $(BUILD)/liberty/regen.ok $(wildcard benches/*.py) readers/liberty.py
	$(call TIMED,$(1),resim) $(PY) -m benches.resim --cell $(1) --pex $(BUILD)/$(1)/pex/pex.json --out $(BUILD)/$(1)/resim --liberty $(BUILD)/liberty --jobs $(JOBS)
endef
$(foreach c,$(CELLS),$(eval $(call CELL_RULES,$(c))))
# A cell's sign-off builds the pair array with every cell before it in CELLS
# (checks/cells.py), from that cell's GDS, layout.txt and currents.txt.
$(BUILD)/cml_dff/signoff.ok: $(BUILD)/cml_latch/cml_latch.gds $(BUILD)/cml_latch/layout.txt \
  $(BUILD)/cml_latch/currents/currents.txt
$(BUILD)/gilbert_gain/signoff.ok: $(BUILD)/cml_latch/cml_latch.gds $(BUILD)/cml_latch/layout.txt \
  $(BUILD)/cml_latch/currents/currents.txt $(BUILD)/cml_dff/cml_dff.gds $(BUILD)/cml_dff/layout.txt \
  $(BUILD)/cml_dff/currents/currents.txt

# ---- the block of specification 6.2 (checks/block.py, blocks/), after every
# cell's sign-off: OpenROAD places, powers and routes blocks/$(BLOCK).v
# (route: the DEF, its log and the DEF read against the Verilog), KLayout
# merges the DEF with the cells' GDS (merge), then DRC, LVS, the rails'
# electromigration and the pairs' lengths (signoff: build/block/signoff.json,
# reports/block.md). Each step fails make on a failed gate.
BLOCK      := cml_shiftreg_div2
BLOCK_DIR  := $(BUILD)/block
block: $(BLOCK_DIR)/signoff.ok

$(BLOCK_DIR)/$(BLOCK).def: blocks/$(BLOCK).v blocks/$(BLOCK).tcl lef/agil_site.lef \
    $(foreach c,$(CELLS),lef/$(c).lef $(BUILD)/$(c)/signoff.ok) checks/block.py readers/lefdef.py
	@mkdir -p $(@D)
	$(call TIMED,block,route) $(PY) -m checks.block route --build $(@D)

$(BLOCK_DIR)/$(BLOCK).gds: $(BLOCK_DIR)/$(BLOCK).def klayout/merge_def.py
	$(call TIMED,block,merge) $(PY) -m checks.block merge --build $(@D)

$(BLOCK_DIR)/signoff.ok: $(BLOCK_DIR)/$(BLOCK).gds spec/spec.yaml
	$(call TIMED,block,signoff) $(PY) -m checks.block signoff --build $(@D) --jobs $(JOBS)
	@touch $@

# ---- Liberty (specification 6.1, 6.2): written from every built cell's
# characterisation, then its gates (liberty/check.py): the committed files
# lib/agil_<corner>.lib against the regenerated ones, the Verilog models'
# specify blocks against the committed files, OpenSTA, the second bench
liberty: $(BUILD)/liberty/liberty.ok

$(BUILD)/liberty/regen.ok: $(foreach c,$(LIBERTY_CELLS),$(BUILD)/$(c)/char/char.json) liberty/write.py
	$(call TIMED,liberty,write) $(PY) -m liberty.write --build $(BUILD) --out $(BUILD)/liberty
	@touch $@

$(BUILD)/liberty/liberty.ok: $(foreach c,$(LIBERTY_CELLS),$(BUILD)/$(c)/resim/resim.json cells/$(c)/$(c).v) \
		$(wildcard lib/*.lib liberty/*.py liberty/*.v readers/*.py)
	$(call TIMED,liberty,check) $(PY) -m liberty.check --build $(BUILD)
	@touch $@

# accept the regenerated Liberty files: copy them to lib/ and rewrite the
# Verilog models' specify blocks from them (then commit both)
liberty-update: $(BUILD)/liberty/regen.ok
	cp $(BUILD)/liberty/agil_*.lib lib/
	$(PY) -m liberty.verilog --liberty lib --update

unmet:
	@$(PY) -m checks.unmet --build $(BUILD)

# The specification: a byte-for-byte copy of ../shared/spec, made by this
# target and committed, so that a clone runs on its own; tests/test_readers.py
# fails, naming the file, when ../shared/spec is there and differs.
SHARED_SPEC ?= ../shared/spec
spec:
	@test -d $(SHARED_SPEC) || { echo "$(SHARED_SPEC): no specification to copy"; exit 1; }
	rm -f spec/*
	for f in $(SHARED_SPEC)/*; do install -m 644 "$$f" spec/; done

# The unmet list is printed whatever the tests say; the tests' status is the
# exit. pytest runs its tests on $(JOBS) workers (pytest-xdist) and writes
# every test's time to build/pytest.xml for `make ci-time`.
test: setup cells liberty block
	@status=0; \
	ctest --test-dir $(BUILD)/cmake --output-on-failure -j $(JOBS) || status=1; \
	$(VENV)/bin/python -m pytest -q -n $(JOBS) --junitxml=$(BUILD)/pytest.xml || status=1; \
	$(PY) -m checks.unmet --build $(BUILD); \
	exit $$status

# The benchmark (never a timed test): the wall time of every build step of
# every cell (build/times.txt) and the slowest 20 tests (build/pytest.xml)
# of the last `make test`, printed and written to reports/ci-time.md with
# the whole-run figures measured on clean clones (checks/citime.py).
ci-time:
	$(PY) -m checks.citime report --build $(BUILD) --out reports/ci-time.md

clean:
	rm -rf $(addprefix $(BUILD)/,$(CELLS)) $(BUILD)/liberty $(BLOCK_DIR) $(BUILD)/cmake $(BUILD)/bin
