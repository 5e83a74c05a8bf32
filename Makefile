DESIGNS := fcamp
CORNERS := tt ss_hot ff_cold sf_hot fs_cold ss_cold
BENCHES := $(basename $(notdir $(wildcard benches/*.sch)))
XSCHEM := xschem -n -s -q -x
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist benches layout process sizing test clean
.DELETE_ON_ERROR:

all: netlist benches layout process sizing

netlist: $(DESIGNS:%=build/netlist/%.spice)

benches: $(BENCHES:%=build/benches/%.spice)

layout: $(DESIGNS:%=build/gds/%.gds)

process: $(CORNERS:%=build/process/sky130_%.tcl)

sizing: $(DESIGNS:%=build/sizing/%.sch)

.SECONDEXPANSION:
build/netlist/%.spice: design/$$*/$$*.sch design/$$*/$$*.sym | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1' -o $(@D) -N $(@F) $<
	@test -s $@

build/benches/%.spice: benches/%.sch $(wildcard design/*/*.sym design/*/*.sch) | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

build/gds/%.gds: build/netlist/%.spice layout/%.tcl layout/lib.tcl
	@mkdir -p $(@D) build/lef build/layout/$*
	cd build/layout/$* && NETLIST=$(CURDIR)/$< OUT=$(CURDIR)/build CELL=$* \
	    $(MAGIC) $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@test -s $@

build/process/sky130_%.tcl: fcsize/extract.tcl fcsize/input.tcl signoff/fcamp.limits.toml
	bin/fcsize extract --corner $*

# the committed schematic is held equal to this by signoff's rebuilt check
build/sizing/%.sch: design/%/draw.tcl specs/%.spec $(wildcard fcsize/*.tcl) \
		build/process/sky130_tt.tcl build/process/sky130_ss_cold.tcl build/process/sky130_ss_hot.tcl
	@mkdir -p $(@D)
	tclsh design/$*/draw.tcl $@.part
	bin/fcsize size specs/$*.spec --process sky130 --schematic $@.part > build/sizing/$*.txt
	mv $@.part $@

.PHONY: xschem-home
xschem-home:
	@mkdir -p $(HOME)/.xschem

test: all
	tests/run
	@for d in $(DESIGNS); do signoff run signoff/$$d.toml || status=1; done; \
	echo "pending:"; cat signoff/pending; exit $${status:-0}

clean:
	rm -rf build
