# NUNOK: one verb a job. Benches run through the project's sign-off tool (signoff), which puts
# the corner's models and the cells (the drawn ones as extracted from build/gds/) around each deck.
#
#   make                      the main job: the frame bench at tt, -30 dBm, own address; prints WAKE
#   make logic                build the logic for ngspice's d_cosim (Icarus)
#   make layout               draw the core (layout/core.py, KLayout) into build/gds/
#   make layout-png           the same, and the cells' pictures in doc/
#   make extract              the drawn cells extracted by Magic (build/extracted/) and their parallel
#                             fingers merged (build/merged/, the netlists the benches simulate)
#   make sim BENCH=frame CORNER=ss_cold [AT=pin_dbm=-10]   one bench at one corner
#   make blocks CORNER=tt     every block bench at one corner
#   make -k -j4 restart-corners the restart bench at every corner (recorded, not in CI)
#   make -k -j8 crossings     every block bench at ss_cold and at ff, 70 C, 1.08 V (recorded, not in CI)
#   make sim BENCH=model CORNER=ss_cold   the model's characterisation, fit and tester routine at one corner
#   make sim BENCH=frames     the model's 10,000 own and 100,000 off-address frames (tt)
#   make flow                 the logic through the stock OpenROAD flow (build/flow), slack and violations
#   make flow-png             the same, and the routed logic's picture in doc/
#   make datasheet            the datasheet's plots in doc/ from the last `signoff run` (build/signoff/nunok)
#   make test-scripts         tests of the measurement scripts (tests/test_scripts.py)
#   make test                 what CI runs: logic and layout, the scripts' tests, then `signoff run` on each configuration
#   make clean

SHELL := /bin/bash
CONFIG := signoff/nunok.toml
BENCHES := frame frame_main offset supply startup quiet restart model frames logic cases flow detector threshold preamp comparator bias
BLOCKS := detector threshold preamp comparator bias
CORNERS := tt ss_cold ss_hot ff_hot
BENCH ?= frame
CORNER ?= tt
AT ?=
VVP := build/logic/nunok_cosim.vvp
RTL := rtl/nunok_logic.sv tb/nunok_cosim.sv

.PHONY: all run logic layout layout-png extract test-scripts sim blocks restart-corners crossings test clean check-names flow flow-png datasheet

all: run

$(VVP): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(RTL)

logic: $(VVP)

KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

layout:
	$(KLAYOUT_RUN) -rd png=0 -r layout/core.py

layout-png:
	$(KLAYOUT_RUN) -r layout/core.py

DRAWN := nunok_detector nunok_threshold nunok_preamp

extract: layout
	signoff extract layout/extract.toml $(DRAWN)
	mkdir -p build/merged
	set -e; for c in $(DRAWN); do python3 scripts/merge_fingers.py build/extracted/$$c.spice build/merged/$$c.spice; done

run: $(VVP) extract
	signoff sim $(CONFIG) frame_main --corner tt

check-names:
	@if ! grep -qw -- "$(BENCH)" <<< "$(BENCHES)"; then \
	  echo "make: unknown bench '$(BENCH)'; known benches: $(BENCHES)" >&2; exit 2; fi
	@if ! grep -qw -- "$(CORNER)" <<< "$(CORNERS)"; then \
	  echo "make: unknown corner '$(CORNER)'; known corners: $(CORNERS)" >&2; exit 2; fi

sim: check-names $(VVP) extract
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(AT),--at $(AT))

blocks: $(VVP) extract
	@if ! grep -qw -- "$(CORNER)" <<< "$(CORNERS)"; then \
	  echo "make: unknown corner '$(CORNER)'; known corners: $(CORNERS)" >&2; exit 2; fi
	set -e; for b in $(BLOCKS); do signoff sim $(CONFIG) $$b --corner $(CORNER); done

# $(call logged_sim,ARGS,OUT): one `signoff sim` on one core into the folder OUT, its output kept in
# OUT.txt and its last lines printed; the recipe fails when signoff does.
logged_sim = mkdir -p $(dir $(2)); signoff sim $(CONFIG) $(1) -j 1 --out $(2) > $(2).txt 2>&1; \
  rc=$$?; tail -n 30 $(2).txt; exit $$rc

# One target a corner, so `make -k -j4 restart-corners` runs the four at once (one core each).
restart-corners: $(addprefix restart-,$(CORNERS))

restart-%: $(VVP) extract
	$(call logged_sim,restart --corner $*,build/restart/$*)

# Crossings of the corners: each block bench slow and cold (the ss_cold corner), and fast and hot at
# the low supply (the ff_hot corner, 70 C, at 1.08 V). signoff's --at sets vdd, temp or a
# parameter, not the passives' corner apart from the transistors', so that crossing is not run here.
# One target a block and crossing (crossing-BLOCK-CASE), so `make -k -j8 crossings` runs them at once.
CROSSING_ss_cold := --corner ss_cold
CROSSING_ff_1v08 := --corner ff_hot --at vdd=1.08
CROSSINGS := $(foreach b,$(BLOCKS),crossing-$(b)-ss_cold crossing-$(b)-ff_1v08)

crossings: $(CROSSINGS)

crossing-%: $(VVP) extract
	$(if $(CROSSING_$(word 2,$(subst -, ,$*))),,$(error unknown crossing '$*'; known: $(CROSSINGS)))
	$(call logged_sim,$(word 1,$(subst -, ,$*)) $(CROSSING_$(word 2,$(subst -, ,$*))),build/crossings/$*)

flow:
	bash flow/run.sh

flow-png:
	FLOW_PNG=doc/layout_logic.png bash flow/run.sh

# The datasheet's plots and tables from the last `signoff run` (RUN), and a saved-node rerun of its tt
# -30 dBm frame (about 15 CPU-minutes, kept in build/datasheet/frame). matplotlib is installed here.
RUN ?= build/signoff/nunok

build/datasheet/frame/frame_wave.txt:
	bash scripts/frame_wave.sh $(RUN) build/datasheet/frame

datasheet: build/datasheet/frame/frame_wave.txt
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install --quiet matplotlib
	python3 scripts/datasheet.py $(RUN) build/datasheet/frame/frame_wave.txt

test-scripts:
	python3 tests/test_scripts.py

test: $(VVP) extract test-scripts
	bash scripts/signoff_all.sh

clean:
	rm -rf build
