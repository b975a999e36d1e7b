# GOMRA column layout: make -f Makefile -f layout/layout.mk layout
# Magic draws the column in batch from layout/gomra_column.tcl and writes GDS and .mag
# to build/layout; the schematic that LVS compares against is the column subcircuit
# with its leaf netlists from xschem, in one file.

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
COLUMN_LEAVES := gomra_precharge gomra_blload gomra_bitcell gomra_wdriver gomra_senseamp gomra_outlatch

.PHONY: layout

layout: build/layout/gomra_column.gds build/layout/gomra_column.spice

# Magic's exit status says little, so the GDS itself is checked; the old one goes first.
build/layout/gomra_column.gds: layout/gomra_column.tcl
	@mkdir -p $(@D)
	rm -f $@ $(@D)/gomra_column.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/gomra_column.tcl >magic.log 2>&1 </dev/null || true
	@grep -q '^COLUMN DRAWN' $(@D)/magic.log && test -s $@ || { tail -30 $(@D)/magic.log; echo "layout of gomra_column failed"; exit 1; }

build/layout/gomra_column.spice: spice/gomra_column.sp $(COLUMN_LEAVES:%=build/xschem/%.spice)
	@mkdir -p $(@D)
	cat $(COLUMN_LEAVES:%=build/xschem/%.spice) spice/gomra_column.sp >$@
