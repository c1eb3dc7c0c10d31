#------------------------------------------------------------------------------
# Makefile: build every view, sign off, and run the tests
#------------------------------------------------------------------------------

MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBRARY = $(wildcard mag/lib/*.tcl)

PAIRS   = pair_pmos_input pair_nmos_latch pair_nmos_min pair_pmos_odd \
          pair_nmos_centroid pair_pmos_long
RINGS   = guard_ring_ptap guard_ring_ntap
CELLS   = $(PAIRS) $(RINGS)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
CONFIGS = signoff/primitives.toml

.PHONY: all views signoff test clean

all: views signoff

views: $(LAYOUTS)

build/gds/%.gds: mag/%.tcl spice/%.spice $(LIBRARY)
	@mkdir -p build/gds build/logs
	@echo "magic  $*"
	@$(MAGIC) $< </dev/null >build/logs/$*.magic.txt 2>&1 || \
	    { grep -i error build/logs/$*.magic.txt; exit 1; }

signoff: views
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: views
	@tclsh tests/run.tcl $(CONFIGS)

clean:
	rm -rf build
