PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK := ihp-sg13g2
export PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIG := signoff/gomra.toml
TT := tt_1v20_27

.PHONY: all netlists rtl build test pytest signoff clean

all: build
	signoff sim $(CONFIG) pattern --corner $(TT)

build: netlists rtl layout

# NETLISTS
netlists: $(NETLISTS)

# xschem can exit non-zero after writing a good netlist, so the file itself is checked
build/xschem/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	-xschem --preinit 'set top_is_subckt 1' --tcl 'set undo_type memory' \
	  --rcfile $(XSCHEMRC) -n -s -q -x -o $(CURDIR)/build/xschem $< >$@.log 2>&1
	@grep -qi '^\.subckt $*' $@ && grep -qi '^\.ends' $@ || { cat $@.log; rm -f $@; echo "netlist of $* failed"; exit 1; }

# SEQUENCER
rtl: build/rtl/gomra_seq_cosim.so

# vlnggen names its library after the first *.v argument, so with *.sv sources it
# writes a bare ".so" that is renamed here. Its exit status is not reliable, so
# the old library is removed first and the new one is checked for.
SEQ_SOURCES := rtl/gomra_seq_cosim.sv rtl/gomra_seq.sv

build/rtl/gomra_seq_cosim.so: $(SEQ_SOURCES)
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/.so $(@D)/_obj_dir
	cd $(@D) && ngspice vlnggen -- --top-module gomra_seq_cosim $(SEQ_SOURCES:%=$(CURDIR)/%) >vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	@test -f $(@D)/.so || { cat $(@D)/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv $(@D)/.so $@

include layout/layout.mk
include benches/sweeps.mk
include model/model.mk

# TESTS AND SIGN-OFF
test: build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml|*/dev_*) continue;; esac; \
	  signoff run $$config || exit 1; \
	done
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
