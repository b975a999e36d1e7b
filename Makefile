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

# SEQUENCER BENCHES AND FLOW
# Each writes under build/ unless SIGNOFF_DIR names another folder.
.PHONY: seq-bench seq-reset seq-flow

seq-bench:
	$(PYTHON) benches/seq_bench.py

seq-reset:
	$(PYTHON) benches/seq_reset.py

seq-flow:
	$(PYTHON) benches/seq_flow.py

# ADDRESS RACE WITH THE ROUTED SEQUENCER
# The flow's routed netlist in kit cells drives the decoder and 16 extracted
# columns at the slow and fast corners, one ngspice process each, side by side.
# signoff sim needs the bench in a configuration, so one is written beside the
# runs from signoff/gomra.toml.
ROUTED := build/addr_race_routed
ROUTED_CORNERS := ss_1v08_m40 ff_1v32_85

.PHONY: addr-race-routed

addr-race-routed: netlists
	$(PYTHON) benches/seq_flow.py --work $(CURDIR)/build/seq_flow
	$(PYTHON) benches/routed_seq.py build/seq_flow/results/ihp-sg13g2/gomra_seq/base $(ROUTED)/gomra_seq_routed.sp
	{ cat $(CONFIG); printf '\n[[bench]]\nname = "addr_race_routed"\ndeck = "benches/addr_race_routed.sp"\npost = "python3 benches/race_post.py"\nminutes = 60\n'; } >$(ROUTED)/race.toml
	rm -rf $(ROUTED_CORNERS:%=$(ROUTED)/%)
	for corner in $(ROUTED_CORNERS); do \
	  signoff sim $(ROUTED)/race.toml addr_race_routed --corner $$corner --out $(ROUTED)/$$corner >$(ROUTED)/$$corner.log 2>&1 & \
	done; wait
	grep -h "addr_race_routed" $(ROUTED_CORNERS:%=$(ROUTED)/%.log)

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
