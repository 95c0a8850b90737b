PDK_ROOT ?= /opt/pdk
export PDK_ROOT
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

PYTHON ?= python3
VENV := .venv
VPY := $(VENV)/bin/python
GEN := build/gen/gleam-gen
KLAYOUT := klayout

VARIANTS := $(shell $(PYTHON) cells/template.py --list)
PLANS := $(VARIANTS:%=build/plan/%.json)
GDS := $(VARIANTS:%=build/gds/%.gds)
CDL := $(VARIANTS:%=build/cdl/%.cdl)
VERILOG := $(VARIANTS:%=build/verilog/%.v)
GEN_SOURCES := $(wildcard gen/src/*.cpp gen/include/*.hpp gen/tests/*.cpp) gen/CMakeLists.txt

.PHONY: all venv gen views study-tables upset-doc datasheet liberty lib specify table test pytest signoff second pcells lef review abutment-probe pitch-probe clean
.DELETE_ON_ERROR:

all: views table

venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --quiet -r requirements.txt
	touch $@

# a build folder copied from elsewhere keeps that place's CMake cache: start afresh
gen: $(GEN)
$(GEN): $(GEN_SOURCES) $(VENV)/.done
	@mkdir -p build
	@if [ -f build/gen/CMakeCache.txt ] && ! grep -q "CMAKE_HOME_DIRECTORY:INTERNAL=$(CURDIR)/gen$$" build/gen/CMakeCache.txt; then rm -rf build/gen; fi
	cmake -S gen -B build/gen -DPython3_EXECUTABLE=$(CURDIR)/$(VPY) > build/cmake.log
	cmake --build build/gen -j 2 >> build/cmake.log

build/plan/%.json build/lef/%.lef: $(GEN) drives.toml rules/sg13g2.rules rules/sg13g2.pcells
	@mkdir -p build/plan build/lef
	$(GEN) --out build $*

# the kit's PCell library writes a fixed-name file into the temp folder, so
# drawings that run side by side each get their own
build/gds/%.gds: build/plan/%.json draw/draw_cell.py
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(CURDIR)/build/tmp/$* $(KLAYOUT) -zz -r draw/draw_cell.py -rd plan=$< -rd out=$@

build/cdl/%.cdl build/verilog/%.v: cells/template.py drives.toml $(wildcard cells/*.cdl.in verilog/*.v)
	$(PYTHON) cells/template.py $* build

views: $(PLANS) $(GDS) $(CDL) $(VERILOG)

# the netlists of signoff extract, which the characteriser and the coupling table read
build/extracted/all.done: $(GDS) $(CDL) signoff/gleam.toml
	signoff extract signoff/gleam.toml $(VARIANTS)
	touch $@

# the upset study's layout tables of the circuit C cells; pair_spacing.py and
# coupling.py fail the build below their limits
CIRCUIT_C := $(filter cml_lat_dup_% cml_dff_dup_%,$(VARIANTS))
EXTRACTED := $(CIRCUIT_C:%=build/extracted/%.spice)

build/study/spacing.csv: $(CIRCUIT_C:%=build/gds/%.gds) study/pair_spacing.py study/spacing.py
	@mkdir -p build/study build/tmp/study
	TMPDIR=$(CURDIR)/build/tmp/study $(KLAYOUT) -zz -r study/pair_spacing.py -rd gds="$(filter %.gds,$^)" -rd out=$@

build/study/coupling.csv: build/extracted/all.done study/coupling.py
	$(PYTHON) study/coupling.py $(EXTRACTED) --out $@

build/doc/upset.rst: build/study/spacing.csv build/study/coupling.csv study/upset_table.py
	$(PYTHON) study/upset_table.py build/study/spacing.csv build/study/coupling.csv $@

study-tables: build/doc/upset.rst

# the datasheet from the last sign-off run's spec check; run after make test
datasheet:
	@mkdir -p build/kit
	$(PYTHON) doc/kit_cells.py build/kit/kit_cells.csv
	$(PYTHON) doc/toggle_second.py --run build/signoff/gleam/spec/toggle/tt --variant cml_dff_dup_nx1_i0p5 \
	  --out build/doc/toggle_second.txt
	$(PYTHON) doc/datasheet.py --spec build/signoff/gleam/spec --lef lef --kit build/kit/kit_cells.csv \
	  --second build/doc/toggle_second.txt --bias-second build/doc/vbt_second.txt \
	  --run "of commit $$(git rev-parse --short HEAD)$$(git diff --quiet || echo ' with changes'), $$(date -u +%Y-%m-%d)" \
	  --out doc/datasheet.rst

# the committed table, which signoff holds equal to the rebuilt one
upset-doc: build/doc/upset.rst
	cp $< doc/upset.rst

# Liberty at tt, ss and ff from ngspice on the extracted netlists, one ngspice
# thread a run; lib/ holds the committed copies, which signoff holds equal to these
CORNERS := tt ss ff
LIBS := $(CORNERS:%=build/lib/gleam_%.lib)
JOBS ?= $(shell nproc)

build/lib/.done: build/extracted/all.done char/characterise.py signoff/gleam.toml signoff/gleam.limits.toml
	$(VPY) char/characterise.py --corners $(CORNERS) --out build/lib --jobs $(JOBS)
	touch $@

liberty: build/lib/.done

lib: build/lib/.done
	cp $(LIBS) lib/

# Verilog models with specify blocks from the committed tt Liberty
build/verilog_specify/.done: lib/gleam_tt.lib char/specify.py $(wildcard verilog/*.v)
	$(PYTHON) char/specify.py --out build/verilog_specify --lib lib/gleam_tt.lib
	touch $@

specify: build/verilog_specify/.done

table: $(PLANS)
	@$(PYTHON) cells/areas.py $(PLANS)

# the committed LEF, which signoff holds equal to the rebuilt one
lef: $(PLANS)
	cp $(VARIANTS:%=build/lef/%.lef) lef/

# the PCell footprints that gleam-gen reads, probed from the kit
pcells:
	$(KLAYOUT) -zz -r draw/pcell_table.py -rd out=rules/sg13g2.pcells

# schematic runs of the design review's cases, not part of the tests
review: $(CDL)
	@mkdir -p build/review
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/review/
	cd build/review && for deck in mixed_bias output_load fanout vee_drop bias_template_tt bias_template_ss bias_template_ff bias_bandgap_tt bias_bandgap_ss bias_bandgap_ff bias_start_tt bias_start_ss bias_start_ff bias_headroom_tt bias_headroom_ss bias_headroom_ff bias_loop_tt bias_loop_ss bias_loop_ff bias_zout_tt bias_zout_ss bias_zout_ff; do \
	  PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b ../../benches/review/$$deck.sp > $$deck.log 2>&1 || exit 1; \
	  grep -E "^(temp|cl|rail|bias|bandgap|start|headroom|loop|zout) " $$deck.log; done

# the kit's DRC on every tile beside itself and the others, and on two HBTs at
# a range of pitches; probes of the template, not part of the tests
abutment-probe: $(GDS)
	bash tests/abut_probe.sh $^

pitch-probe:
	bash tests/pitch_probe.sh

pytest: views study-tables specify
	$(VPY) -m pytest -q tests

signoff: views study-tables liberty specify
	signoff run signoff/gleam.toml

# a hand calculation of VBT against the extracted cml_bias, on the sign-off's tt run
second:
	@mkdir -p build/doc
	$(VPY) doc/vbt_second.py --run build/signoff/gleam/spec/bias/tt_temp_-40 --out build/doc/vbt_second.txt

test: pytest signoff second

clean:
	rm -rf build
