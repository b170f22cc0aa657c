# serom build and test

PYTHON ?= python3
# Python with the klayout module, for the layout picture and the rule script
PYTHON_EXE ?= /opt/eda/bin/python
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists rom rtl test pytest rules signoff crossings read_tt plots clean
.PHONY: layout layout_png
.PHONY: logic flow model_screen setup_sweep en_setup_sweep low_sweep
.PHONY: model_screen_corners margin_mismatch max_clock

all: netlists rom rtl layout

# netlist the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# rebuild the generated views beside the committed ones
rom: build/rom/expected.txt build/benches/read.sp build/benches/read_4ns.sp build/benches/margin.sp \
  build/benches/margin_short.sp

build/rom/expected.txt: content/serom.hex rom/serom_gen.py
	$(PYTHON) rom/serom_gen.py content/serom.hex --out build/rom

build/benches/read.sp: content/serom.hex benches/read_gen.py rom/serom_gen.py
	@mkdir -p $(@D)
	$(PYTHON) benches/read_gen.py content/serom.hex --out $@

build/benches/read_4ns.sp: content/serom.hex benches/read_gen.py rom/serom_gen.py
	@mkdir -p $(@D)
	$(PYTHON) benches/read_gen.py content/serom.hex --period 4 --out $@

build/benches/margin.sp: content/serom.hex benches/read_gen.py rom/serom_gen.py
	@mkdir -p $(@D)
	$(PYTHON) benches/read_gen.py content/serom.hex --margin --out $@

build/benches/margin_short.sp: content/serom.hex benches/read_gen.py rom/serom_gen.py
	@mkdir -p $(@D)
	$(PYTHON) benches/read_gen.py content/serom.hex --short --out $@

# draw the array in Magic from the generated script
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# hand-written scripts of the other drawn leaves, one a block in layout/
DRAWN := $(basename $(notdir $(wildcard layout/rom_*.tcl)))

layout: build/layout/rom_array.gds $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN)))

# Remove the old rom_array.mag first, because Magic would load it and draw over it.
# Magic writes its own files under HOME, which can be empty in CI.
build/layout/rom_array.gds: rom/rom_array.tcl
	@mkdir -p $(@D)/home
	rm -f $(@D)/rom_array.mag $@
	cd $(@D) && printf 'if {[catch {source %s} message]} {puts stderr $$message; exit 1}\nsave rom_array\ngds write rom_array\nquit -noprompt\n' \
	  $(CURDIR)/$< \
	  | HOME=$(CURDIR)/$(@D)/home magic -dnull -noconsole -rcfile $(MAGICRC) > magic.log 2>&1
	@test -s $(@D)/rom_array.mag && test -s $@ || { echo "Magic wrote no layout, see $(@D)/magic.log"; exit 1; }

# Each script loads its own cell and draws it flat.
build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)/home
	rm -f $(@D)/$*.mag $@
	cd $(@D) && printf 'if {[catch {source %s} message]} {puts stderr $$message; exit 1}\nsave $*\ngds write $*\nquit -noprompt\n' \
	  $(CURDIR)/$< \
	  | HOME=$(CURDIR)/$(@D)/home magic -dnull -noconsole -rcfile $(MAGICRC) > $*.log 2>&1
	@test -s $(@D)/$*.mag && test -s $@ || { echo "Magic wrote no layout, see $(@D)/$*.log"; exit 1; }

# layout pictures for the notes, the tall keeper and slice drawn narrow
layout_png: layout
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/rom_array.gds doc/plots/rom_array_layout.png
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/rom_wlcolumn.gds doc/plots/rom_wlcolumn_layout.png
	$(PYTHON_EXE) doc/plots/layout_png.py --width 160 build/layout/rom_keeper.gds doc/plots/rom_keeper_layout.png
	$(PYTHON_EXE) doc/plots/layout_png.py --width 160 build/layout/rom_slice.gds doc/plots/rom_slice_layout.png
	$(PYTHON_EXE) doc/plots/layout_png.py build/layout/rom_control.gds doc/plots/rom_control_layout.png

# compile the self-test for d_cosim
rtl: build/rtl/serom_bist.vvp

build/rtl/serom_bist.vvp: rtl/serom_bist.sv rom/serom_expected.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I rom -o $@ rtl/serom_bist.sv

test: all pytest rules signoff

# two kit rules measured on the drawn array by the project's own script
rules: layout
	@set -e; for cell in rom_array $(DRAWN); do \
	  echo "rules on $$cell"; $(PYTHON_EXE) layout/rules.py build/layout/$$cell.gds $$cell; \
	done

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

# shortest bench of each block at the crossings of the specification's ranges, outside CI
CROSSINGS_CORES ?= 4

crossings: all
	signoff sim benches/crossings.toml access droop trip -j $(CROSSINGS_CORES) --out build/signoff/crossings

# read the default content at the typical corner
read_tt: all
	signoff sim signoff/serom.toml read --corner tt

# datasheet plots, after a signoff run
plots: all
	$(PYTHON) doc/plots/make_plots.py

# self-checking logic bench and reset test
logic:
	$(PYTHON) tests/logic/run_logic.py

# OpenROAD flow of the self-test, output in build/flow
flow:
	$(PYTHON) flow/run_flow.py

# read-path model at the tester's corner (slow, 1.08 V, 125 C) and its margin screen window
MODEL_SCREEN_OUT := build/signoff/model_screen

model_screen: all
	signoff sim signoff/serom.toml model --corner slow --at temp=125 --out $(MODEL_SCREEN_OUT)
	$(PYTHON) model/check_screen.py $(MODEL_SCREEN_OUT)/spec/model/slow_temp_125.0/model.json

# address setup, EN setup and CLK low time at slow and both temperature ends, outside CI
# The sweeps run values that fail on purpose, so signoff sim exits 1. Read their tables.
SETUP_SWEEP := 0.2n,0.25n,0.3n,0.35n,0.4n,0.5n,0.6n,0.8n
EN_SETUP_SWEEP := 0.15n,0.2n,0.25n,0.3n,0.4n,0.5n
LOW_SWEEP := 1.4n,1.5n,1.6n,1.7n,1.8n,2.0n
SWEEP_CORES ?= 3

# $(call sweep,PARAMETER,VALUES): the access bench with one of its parameters stepped
sweep = signoff sim signoff/serom.toml access --corner slow --at temp=-40,125 --at $(1)=$(2) --samples 0 -j $(SWEEP_CORES) --out build/signoff/$@

setup_sweep: all
	$(call sweep,setup,$(SETUP_SWEEP))

en_setup_sweep: all
	$(call sweep,en_setup,$(EN_SETUP_SWEEP))

low_sweep: all
	$(call sweep,low,$(LOW_SWEEP))

# model screen at the tester's condition (1.08 V, 125 C) at slow, sf and fs, outside CI
MODEL_SCREEN_CORNERS_OUT := build/signoff/model_screen_corners

model_screen_corners: all
	signoff sim signoff/serom.toml model --corner slow,sf,fs --at temp=125 -j 3 --out $(MODEL_SCREEN_CORNERS_OUT)
	@status=0; for corner in slow sf fs; do \
	  $(PYTHON) model/check_screen.py $(MODEL_SCREEN_CORNERS_OUT)/spec/model/$${corner}_temp_125.0/model.json || status=1; \
	done; exit $$status

# short margin read under fixed-seed mismatch at slow and 125 C, outside CI
# The committed deck reads at 1.9 ns, and two decks at 1.70 and 1.75 ns bracket the
# nominal read's edge. Those fail on purpose, so the second run exits 1. Read its table.
MISMATCH_SAMPLES ?= 100
MISMATCH_HIGHS := 1.70 1.75

margin_mismatch: all
	signoff sim signoff/serom.toml margin_short --corner slow --at temp=125 --samples $(MISMATCH_SAMPLES) -j 3 --out build/signoff/margin_mismatch
	@echo "samples of the 1.9 ns read by words read wrong:"
	@grep -h "^errors = " build/signoff/margin_mismatch/spec/margin_short/*_sample_*/run.log | sort | uniq -c
	@set -e; for high in $(MISMATCH_HIGHS); do \
	  $(PYTHON) benches/read_gen.py content/serom.hex --short --high $$high --out build/margin_short_$$(echo $$high | tr . _).sp; \
	done
	signoff sim benches/margin_mismatch.toml short_1_70 short_1_75 --at temp=125 --samples $(MISMATCH_SAMPLES) -j 3 --out build/signoff/margin_mismatch/high

# read bench with the period stepped down at slow (-40 C) and fast (125 C), 50% duty, outside CI
# Periods that lose a word fail on purpose, so signoff sim exits 1. Read its table.
MAX_CLOCK_PERIODS := 8 6 5 4.5 4 3.5

max_clock: all
	@set -e; for period in $(MAX_CLOCK_PERIODS); do \
	  $(PYTHON) benches/read_gen.py content/serom.hex --period $$period --out build/max_clock_read_$$(echo $$period | tr . _).sp; \
	done
	signoff sim benches/max_clock.toml $(addprefix read_,$(subst .,_,$(MAX_CLOCK_PERIODS))) -j 3 --out build/signoff/max_clock

clean:
	rm -rf build
