PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
PYTHON_EXE ?= python3
export PDK_ROOT PDK

MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile $(CURDIR)/xschemrc --tcl 'set undo_type memory'

CELLS := test_res_array test_cap_array test_hbt_pair test_mos_mirror rccr vga outbuf detector loop bias
BENCHES := res_match_tb cap_match_tb hbt_match_tb mirror_match_tb rccr_tb vga_tb outbuf_tb detector_tb loop_tb bias_tb
CONFIGS := primitives quadgen
PACKAGE := carquad/pkgIndex.tcl $(wildcard carquad/*.tcl)

GDS := $(CELLS:%=build/gds/%.gds)
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DECKS := $(BENCHES:%=build/benches/%.spice)

.PHONY: all test tests signoff clean
.DELETE_ON_ERROR:

all: $(GDS) $(NETLISTS) $(DECKS)

# Layout: the cell's Magic script, then EXTBlock over rppd
build/gds/%.gds: cells/%.tcl cells/make_cell.tcl cells/extblock.py $(PACKAGE)
	@mkdir -p build/mag/$* build/gds
	cd build/mag/$* && rm -f *.mag && CARQUAD_CELL=$* CARQUAD_OUT=$*.raw.gds \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/cells/make_cell.tcl </dev/null >magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/mag/$*/$*.raw.gds || { tail -20 build/mag/$*/magic.log; exit 1; }
	$(PYTHON_EXE) cells/extblock.py build/mag/$*/$*.raw.gds $@

# Cell netlists for LVS and simulation
build/xschem/%.spice: xschem/%.sch xschemrc $(wildcard xschem/*.sym)
	@mkdir -p build/xschem $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_subckt 1' -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 \
	  || { cat build/xschem/$*.log; exit 1; }
	@test -s $@

# Bench decks
build/benches/%.spice: xschem/benches/%.sch xschemrc $(wildcard xschem/*.sym xschem/*.sch)
	@mkdir -p build/benches $(HOME)/.xschem
	$(XSCHEM) -o build/benches -N $*.spice $< >build/benches/$*.log 2>&1 \
	  || { cat build/benches/$*.log; exit 1; }
	@test -s $@

tests: $(DECKS)
	tclsh tests/all.tcl

# Each sign-off run must end in PASS or OPEN
signoff: all
	@for config in $(CONFIGS); do \
	  signoff run signoff/$$config.toml | tee build/signoff-$$config.out; \
	  tail -n 1 build/signoff-$$config.out | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done
	tclsh sizing/quadgen_sizing.tcl build/signoff/quadgen/report.json

test: all
	$(MAKE) tests
	$(MAKE) signoff

clean:
	rm -rf build
