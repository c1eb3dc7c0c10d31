#------------------------------------------------------------------------------
# Makefile: build every view, sign off, and run the tests
#------------------------------------------------------------------------------

MAGIC   = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LIBRARY = $(wildcard mag/lib/*.tcl)

PAIRS   = pair_pmos_input pair_nmos_latch pair_nmos_min pair_pmos_odd \
          pair_nmos_centroid pair_pmos_long pair_pmos_latch
RINGS   = guard_ring_ptap guard_ring_ntap
MIRRORS = mirror_nmos_1x1 mirror_nmos_1x4 mirror_pmos_1x1 mirror_pmos_1x4
ARRAYS  = mim_4x4 mim_trim
TAILS   = tail_pmos
LOGIC   = logic_inv logic_inv_long logic_nand2 logic_switch \
          trim_group_0 trim_group_1 trim_group_2 trim_group_3
CELLS   = $(PAIRS) $(RINGS) $(MIRRORS) $(ARRAYS) $(LOGIC) $(TAILS)
LAYOUTS = $(CELLS:%=build/gds/%.gds)
COSIM   = build/cosim/trim_search.so build/cosim/trip_search.so build/cosim/trim_steps.so
CONFIGS = signoff/primitives.toml signoff/comparator.toml

# Every cell that carries a ring, with the nets its rings must be on
RINGED  = pair_pmos_input:--ground=VSS,--supply=VDD \
          pair_pmos_odd:--ground=VSS,--supply=VDD \
          pair_pmos_long:--ground=VSS,--supply=VDD \
          pair_pmos_latch:--ground=VSS,--supply=VDD \
          pair_nmos_latch:--ground=VSS \
          pair_nmos_min:--ground=VSS \
          pair_nmos_centroid:--ground=VSS \
          mirror_nmos_1x1:--ground=VSS \
          mirror_nmos_1x4:--ground=VSS \
          mirror_pmos_1x1:--ground=VSS,--supply=VDD \
          mirror_pmos_1x4:--ground=VSS,--supply=VDD \
          guard_ring_ptap:--ground=VSS \
          guard_ring_ntap:--supply=VDD \
          tail_pmos:--supply=VDD \
          comparator:--ground=VSS,--supply=VDD

.PHONY: all cells views check-rings signoff estimate test picture clean

all: views signoff

cells: $(LAYOUTS)

views: $(LAYOUTS) build/gds/comparator.gds $(COSIM)

build/gds/%.gds: mag/%.tcl spice/%.spice $(LIBRARY)
	@mkdir -p build/gds build/logs
	@echo "magic  $*"
	@$(MAGIC) $< </dev/null >build/logs/$*.magic.txt 2>&1 || \
	    { grep -i error build/logs/$*.magic.txt; exit 1; }

# The placed comparator reads the cells it places from build/gds and
# keeps them as instances.  It prints its box and area.
build/gds/comparator.gds: mag/comparator.tcl spice/comparator.spice $(LIBRARY) $(LAYOUTS)
	@mkdir -p build/gds build/logs
	@echo "magic  comparator"
	@$(MAGIC) $< </dev/null >build/logs/comparator.magic.txt 2>&1 || \
	    { grep -i error build/logs/comparator.magic.txt; exit 1; }
	@grep '^comparator: ' build/logs/comparator.magic.txt

# Placement picture for the documents, not part of the build
picture: build/gds/comparator.gds
	@test -n "$(PYTHON_EXE)" || { echo "picture: PYTHON_EXE is not set"; exit 1; }
	@$(PYTHON_EXE) doc/render_layout.py

# Co-simulation libraries.  The bench sequencer carries the state machine
# inside it, because ngspice takes one d_cosim library a deck.
build/cosim/trim_search.so: rtl/trim_search.v rtl/trim_decode.v
	@rm -rf build/cosim/trim_search $@
	@mkdir -p build/cosim/trim_search
	@echo "vlnggen trim_search"
	@cd build/cosim/trim_search && ngspice vlnggen ../../../rtl/trim_search.v ../../../rtl/trim_decode.v \
	    >vlnggen.txt 2>&1 || { cat vlnggen.txt; exit 1; }
	@cp build/cosim/trim_search/trim_search.so $@

# Bench sequencers, each with the successive approximation and the state
# machine in it
SEQUENCER = benches/trip_sar.v rtl/trim_search.v rtl/trim_decode.v

build/cosim/%.so: benches/%.v $(SEQUENCER)
	@rm -rf build/cosim/$* $@
	@mkdir -p build/cosim/$*
	@echo "vlnggen $*"
	@cd build/cosim/$* && ngspice vlnggen ../../../benches/$*.v \
	    $(SEQUENCER:%=../../../%) >vlnggen.txt 2>&1 || { cat vlnggen.txt; exit 1; }
	@cp build/cosim/$*/$*.so $@

# One line a cell in the form the test runner reads.  The check judges
# the GDS as built, so that a fault copy can build only the cells that it
# changes; a GDS that is not there fails.
check-rings:
	@test -n "$(PYTHON_EXE)" || { echo "fail: rings: PYTHON_EXE is not set"; exit 1; }
	@mkdir -p build/logs
	@status=0; \
	for entry in $(RINGED); do \
	    cell=$${entry%%:*}; options=$$(echo $${entry#*:} | tr , ' '); \
	    log=build/logs/$$cell.rings.txt; \
	    if $(PYTHON_EXE) checks/guard_ring.py build/gds/$$cell.gds $$cell $$options >$$log 2>&1; then \
	        echo "pass: rings_$$cell"; \
	    else \
	        echo "fail: rings_$$cell: $$( (grep -m1 ': problem: ' $$log || grep -m1 -v ': pass$$' $$log) | sed 's/^guard_ring: [^:]*: //')"; \
	        status=1; \
	    fi; \
	done; exit $$status

signoff: views
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# Wiring of the placed comparator as capacitors on its schematic, with the
# trim array as extracted by the primitives' sign-off, and the benches that
# the wiring moves, the offset bench on the nominal run only.  TERMINALS=FILE
# runs it on a trial.
ARRAY   = build/signoff/primitives/netlists/mim_trim.spice

estimate: build/cosim/trim_steps.so build/cosim/trip_search.so
	@tclsh benches/wiring_estimate.tcl $(or $(TERMINALS),build/comparator/terminals.txt) \
	    build/estimate $(ARRAY)
	@status=0; for bench in decision kickback trim offset; do \
	    signoff sim build/estimate/comparator.toml $$bench --schematic --samples 0 \
	        -j 2 --out build/estimate/$$bench || status=1; \
	done; exit $$status

test: views
	@tclsh tests/run.tcl $(CONFIGS)

clean:
	rm -rf build
