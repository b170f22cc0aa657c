# serom build and test

PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
export PDK := ihp-sg13g2

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(addprefix build/xschem/,$(addsuffix .spice,$(LEAVES)))

.PHONY: all netlists rom rtl test pytest signoff read_tt plots clean

all: netlists rom rtl

# netlist the leaf cells
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/xschem -N $(@F) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# rebuild the generated views beside the committed ones
rom: build/rom/expected.txt build/benches/read.sp build/benches/margin.sp

build/rom/expected.txt: content/serom.hex rom/serom_gen.py
	$(PYTHON) rom/serom_gen.py content/serom.hex --out build/rom

build/benches/read.sp: content/serom.hex benches/read_gen.py rom/serom_gen.py
	@mkdir -p $(@D)
	$(PYTHON) benches/read_gen.py content/serom.hex --out $@

build/benches/margin.sp: content/serom.hex benches/read_gen.py rom/serom_gen.py
	@mkdir -p $(@D)
	$(PYTHON) benches/read_gen.py content/serom.hex --margin --out $@

# compile the self-test for d_cosim
rtl: build/rtl/serom_bist.vvp

build/rtl/serom_bist.vvp: rtl/serom_bist.sv rom/serom_expected.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I rom -o $@ rtl/serom_bist.sv

test: all pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "signoff run $$config"; signoff run $$config; \
	done

# read the default content at the typical corner
read_tt: all
	signoff sim signoff/serom.toml read --corner tt

# datasheet plots, after a signoff run
plots: all
	$(PYTHON) doc/plots/make_plots.py

clean:
	rm -rf build
