PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK = ihp-sg13g2
KIT = $(PDK_ROOT)/ihp-sg13g2/libs.tech
LODICA = tclsh lodica/lodica
XSCHEM = xschem -n -s -q -x --rcfile $(KIT)/xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
MAGIC = magic -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc

LIB = $(wildcard lodica/*.tcl)

all: build/layout/ossa_amp.gds build/xschem/ossa_amp.spice build/lodica/ossa.sizes \
	build/layout/ossa_clkgen.gds build/xschem/ossa_clkgen.spice build/xschem/ossa.spice

# GM/ID TABLES
build/gmid/done: $(LIB)
	$(LODICA) gmid
	touch $@

# SIZING AND SCHEMATIC
build/lodica/ossa_amp.sizes: build/gmid/done designs/ossa.tcl $(LIB)
	$(LODICA) size ossa

# the network and the top cell's new cells are sized in the same run
TOP_CELLS = ossa_references ossa_switches ossa_loop
build/lodica/ossa.sizes $(TOP_CELLS:%=build/lodica/%.sizes): build/lodica/ossa_amp.sizes
	test -s $@

build/xschem/ossa_amp.sch: build/lodica/ossa_amp.sizes xschem/ossa_amp.sch \
		$(TOP_CELLS:%=xschem/%.sch) xschem/ossa.sch
	$(LODICA) schematic ossa

$(TOP_CELLS:%=build/xschem/%.sch) build/xschem/ossa.sch: build/xschem/ossa_amp.sch
	test -s $@

build/xschem/ossa_amp.spice: build/xschem/ossa_amp.sch
	$(XSCHEM) -o build/xschem -N ossa_amp.spice build/xschem/ossa_amp.sch
	grep -q '^\.subckt ossa_amp' $@

# CLOCK GENERATOR
build/lodica/ossa_clkgen.sizes: build/lodica/ossa_amp.sizes designs/ossa.tcl $(LIB)
	$(LODICA) clkgen size

build/xschem/ossa_clkgen.sch: build/lodica/ossa_clkgen.sizes xschem/ossa_clkgen.sch
	$(LODICA) clkgen schematic

build/xschem/ossa_clkgen.spice: build/xschem/ossa_clkgen.sch
	$(XSCHEM) -o build/xschem -N ossa_clkgen.spice build/xschem/ossa_clkgen.sch
	grep -q '^\.subckt ossa_clkgen' $@

# TOP CELL
# xschem takes a sub-cell's schematic from the folder of its symbol, so the
# symbols sit beside the sized schematics
SUBCELLS = ossa_amp ossa_clkgen $(TOP_CELLS)
build/xschem/%.sym: xschem/%.sym
	mkdir -p build/xschem
	cp $< $@

build/xschem/ossa.spice: build/xschem/ossa.sch $(SUBCELLS:%=build/xschem/%.sch) $(SUBCELLS:%=build/xschem/%.sym)
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/build/xschem $(XSCHEM) -o build/xschem -N ossa.spice build/xschem/ossa.sch
	for cell in ossa $(SUBCELLS); do grep -q "^\.subckt $$cell " $@ || { echo "no $$cell in $@"; exit 1; }; done
	! grep -q 'IS MISSING' $@

# The committed schematics of the new cells and every symbol are drawn by
# LODICA; redraw them after a change of lodica/top.tcl
draw-top: build/lodica/ossa.sizes
	$(LODICA) top draw

# The committed schematic is drawn from the gate list; redraw it after a
# change of the gates, then size it with make
draw-clkgen: build/lodica/ossa_clkgen.sizes
	$(LODICA) clkgen draw

# Second reading of the clkgen bench's edges, for doc/clkgen.rst
CORNER ?= tt
clkgen-reading: all
	signoff extract signoff/ossa.toml ossa_clkgen
	tclsh benches/clkgen_reading.tcl build/extracted/ossa_clkgen.spice $(CORNER)

# Amplifier study of doc/amplifier.rst, outside CI; JOBS ngspice runs side by side
JOBS ?= 2
study-amplifier: build/xschem/ossa_amp.spice
	tclsh benches/study/amplifier.tcl $(JOBS)

# Reduced bench of the input common-mode loop, doc/ossa.rst, outside CI
study-loop: build/xschem/ossa.spice
	tclsh benches/study/loop.tcl $(JOBS)

# Two transfer runs of doc/ossa.rst, outside CI
transfer-variants: build/xschem/ossa.spice
	tclsh benches/study/transfer_variants.tcl $(JOBS)

# LAYOUT
build/layout/ossa_amp.gds: build/lodica/ossa_amp.sizes build/xschem/ossa_amp.spice layout/amp.tcl layout/cells.tcl
	mkdir -p build/layout
	$(MAGIC) layout/amp.tcl </dev/null
	test -s $@

build/layout/ossa_clkgen.gds: build/lodica/ossa_clkgen.sizes build/xschem/ossa_clkgen.spice layout/clkgen.tcl layout/cells.tcl
	mkdir -p build/layout
	$(MAGIC) layout/clkgen.tcl </dev/null
	test -s $@

# CHECKS
test: all
	tclsh tests/all.tcl

signoff: all
	signoff run signoff/ossa.toml

# Stage stamps for doc/ci_budget.rst. The tests run after a failed sign-off
# too, and the target fails at the end.
check:
	@echo "stage build $$(date +%s)"
	$(MAKE) all
	@echo "stage signoff $$(date +%s)"
	rm -f build/signoff.failed
	signoff run signoff/ossa.toml || touch build/signoff.failed
	@echo "stage tests $$(date +%s)"
	tclsh tests/all.tcl
	@echo "stage end $$(date +%s)"
	test ! -e build/signoff.failed

.PHONY: all test signoff check draw-clkgen draw-top clkgen-reading study-amplifier study-loop transfer-variants
