DESIGNS := fcamp lshv fcamp_ls
# the designs that fcsize sizes, and those whose schematic design/NAME/draw.tcl draws with its sizes;
# fcamp_ls's schematic holds only the two cells and is written by hand
SIZED := fcamp
DRAWN := lshv
CORNERS := tt ss_hot ff_cold sf_hot fs_cold ss_cold
BENCHES := $(basename $(notdir $(wildcard benches/*.sch)))
XSCHEM := xschem -n -s -q -x
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist benches layout process sizing model test clean
.DELETE_ON_ERROR:

all: netlist benches layout process sizing model

netlist: $(DESIGNS:%=build/netlist/%.spice)

benches: $(BENCHES:%=build/benches/%.spice)

layout: $(DESIGNS:%=build/gds/%.gds)

process: $(CORNERS:%=build/process/sky130_%.tcl)

sizing: $(SIZED:%=build/sizing/%.sch) $(DRAWN:%=build/drawing/%.sch)

model: build/models/fcamp.osdi build/models/lshv.osdi

.SECONDEXPANSION:
build/netlist/%.spice: design/$$*/$$*.sch design/$$*/$$*.sym | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory; set top_subckt 1; set lvs_netlist 1' -o $(@D) -N $(@F) $<
	@test -s $@

build/benches/%.spice: benches/%.sch $(wildcard benches/measure/*.ctl design/*/*.sym design/*/*.sch) | xschem-home
	@mkdir -p $(@D)
	$(XSCHEM) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $<
	@test -s $@

build/gds/%.gds: build/netlist/%.spice layout/%.tcl layout/lib.tcl
	@mkdir -p $(@D) build/lef build/layout/$*
	cd build/layout/$* && NETLIST=$(CURDIR)/$< OUT=$(CURDIR)/build CELL=$* \
	    $(MAGIC) $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	@test -s $@

# a block of cells reads their netlists, GDS and LEF
build/netlist/fcamp_ls.spice: $(foreach d,fcamp lshv,design/$(d)/$(d).sch design/$(d)/$(d).sym)
build/gds/fcamp_ls.gds: build/gds/fcamp.gds build/gds/lshv.gds

# the parts of the lay:: library that layout/lib.tcl sources
$(patsubst layout/%.tcl,build/gds/%.gds,$(filter-out layout/lib.tcl,$(wildcard layout/*.tcl))): $(wildcard layout/lay/*.tcl)

build/process/sky130_%.tcl: fcsize/extract.tcl fcsize/input.tcl signoff/fcamp.limits.toml
	bin/fcsize extract --corner $*

# the committed schematic is held equal to this by signoff's rebuilt check
build/sizing/%.sch: design/%/draw.tcl specs/%.spec $(wildcard fcsize/*.tcl) \
		build/process/sky130_tt.tcl build/process/sky130_ss_cold.tcl build/process/sky130_ss_hot.tcl
	@mkdir -p $(@D)
	tclsh design/$*/draw.tcl $@.part
	bin/fcsize size specs/$*.spec --process sky130 --schematic $@.part > build/sizing/$*.txt
	mv $@.part $@

# the schematics drawn with their sizes, held equal to the committed ones by signoff's rebuilt check
build/drawing/%.sch: design/%/draw.tcl
	@mkdir -p $(@D)
	tclsh $< $@

build/models/%.osdi: models/%.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# fcamp's model through its benches at tt against a sign-off run of fcamp, by default the one that
# make test has just made
MODEL_REFERENCE ?= build/signoff/fcamp

.PHONY: model-check
model-check: build/models/fcamp.osdi $(addprefix build/benches/,ac.spice slew.spice swing.spice supply.spice wake.spice offset.spice)
	models/check $(MODEL_REFERENCE)

# fcamp_ls's model, fcamp's joined to lshv's, through fcamp_ls's benches at tt against a sign-off
# run of fcamp_ls
MODEL_LS_REFERENCE ?= build/signoff/fcamp_ls

.PHONY: model-check-ls
model-check-ls: build/models/fcamp.osdi build/models/lshv.osdi \
		$(addprefix build/benches/,ls_ac.spice ls_slew.spice ls_supply.spice ls_wake.spice ls_seq.spice)
	models/check fcamp_ls $(MODEL_LS_REFERENCE)

.PHONY: xschem-home designs
xschem-home:
	@mkdir -p $(HOME)/.xschem

designs:
	@echo $(DESIGNS)

test: all
	tests/run
	@for d in $(DESIGNS); do signoff run signoff/$$d.toml || status=1; done; \
	models/check build/signoff/fcamp || status=1; \
	models/check fcamp_ls build/signoff/fcamp_ls || status=1; \
	echo "pending:"; cat signoff/pending; exit $${status:-0}

clean:
	rm -rf build

# The crossing study of doc/crossings.rst, run once outside CI: `make -j8 crossings`. Each corner is
# a few `signoff sim` runs, each with its own folder under build/crossings/ and one ngspice at a time,
# and make spreads them over the cores. It is not part of `make test`.
CROSS := signoff sim study/crossings.toml --samples 0 -j 1
# signoff sim exits 1 when a row misses, which is a result here, but a run without a value is not
CROSS_KEEP = || test $$? -eq 1
CROSS_CORNERS := tt ss_hot ff_cold sf_hot fs_cold ss_cold ff_hot sf_cold fs_hot ss_hot_low_rc ff_cold_high_rc
CROSS_VDD := 4.5,5.0,5.5
CROSS_LOADS := 1e-12,2e-12,3e-12,3.5e-12,4e-12,4.5e-12,5e-12,6e-12,8e-12,1e-11
cross_temp_tt := 27
cross_temp_ss_hot := 125
cross_temp_ff_cold := -40
cross_temp_sf_hot := 125
cross_temp_fs_cold := -40
cross_temp_ss_cold := -40
cross_temp_ff_hot := 125
cross_temp_sf_cold := -40
cross_temp_fs_hot := 125
cross_temp_ss_hot_low_rc := 125
cross_temp_ff_cold_high_rc := -40
CROSS_RUNS := ac benches load oparea

# mismatch at the narrowest crossings of doc/crossings.rst, on the study's own seed
CROSS_MC := signoff sim study/crossings.toml --samples 100 --seed 2601 -j 1
CROSS_MC_RUNS := ss_hot/mc_ac ss_hot/mc_slew fs_cold/mc_ac fs_cold/mc_slew ss_cold/mc_ac ss_cold/mc_slew
cross_mc_vdd := 4.5
cross_mc_vcm_ss_hot := 1.5
cross_mc_vcm_fs_cold := 1.5
cross_mc_vcm_ss_cold := 3.5

.PHONY: crossings
crossings: $(foreach c,$(CROSS_CORNERS),$(CROSS_RUNS:%=build/crossings/$(c)/%/spec/values.csv)) \
		build/crossings/ss_hot/oparea_layout/spec/values.csv \
		$(foreach c,ss_hot ff_cold ss_hot_low_rc ff_cold_high_rc,build/crossings/$(c)/wires/spec/values.csv) \
		$(CROSS_MC_RUNS:%=build/crossings/%/spec/values.csv)
	@mkdir -p doc/crossings
	{ echo ".. generated by make crossings (study/crossings.tcl) on commit $$(git rev-parse --short HEAD)"; echo; \
	  tclsh study/crossings.tcl study/crossings.toml -benches "ac slew swing supply wake" -vdd "4.5 5.0 5.5" \
	    $(foreach c,$(CROSS_CORNERS),build/crossings/$(c)/ac build/crossings/$(c)/benches); } > build/crossings/benches.rst
	{ echo ".. generated by make crossings (study/load.tcl) on commit $$(git rev-parse --short HEAD)"; echo; \
	  tclsh study/load.tcl -loads $(CROSS_LOADS) $(foreach c,$(CROSS_CORNERS),build/crossings/$(c)/load); } > build/crossings/load.rst
	{ echo ".. generated by make crossings (study/oparea.tcl) on commit $$(git rev-parse --short HEAD)"; echo; \
	  tclsh study/oparea.tcl -table $(foreach c,$(CROSS_CORNERS),build/crossings/$(c)/oparea); } > build/crossings/oparea.rst
	{ echo ".. generated by make crossings (study/mismatch.tcl) on commit $$(git rev-parse --short HEAD)"; echo; \
	  tclsh study/mismatch.tcl study/crossings.toml -benches "ac slew" -samples 100 \
	    $(CROSS_MC_RUNS:%=build/crossings/%); } > build/crossings/mismatch.rst
	cp build/crossings/benches.rst doc/crossings/fcamp_benches.rst
	cp build/crossings/mismatch.rst doc/crossings/fcamp_mismatch.rst
	cp build/crossings/load.rst doc/crossings/fcamp_load.rst
	cp build/crossings/oparea.rst doc/crossings/fcamp_oparea.rst

# every binding bench at each supply, ac also over the input common-mode range
build/crossings/%/ac/spec/values.csv: build/gds/fcamp.gds build/benches/ac.spice study/crossings.toml
	@mkdir -p $(@D:/spec=)
	$(CROSS) ac --corner $* --at vdd=$(CROSS_VDD) --at vcm=1.5,2.5,3.5 --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

build/crossings/%/benches/spec/values.csv: build/gds/fcamp.gds $(wildcard build/benches/*.spice) study/crossings.toml
	@mkdir -p $(@D:/spec=)
	$(CROSS) slew swing supply wake --corner $* --at vdd=$(CROSS_VDD) --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

# phase margin against load at the corner's own temperature and a common mode of 2.5 V
build/crossings/%/load/spec/values.csv: build/gds/fcamp.gds build/benches/ac.spice study/crossings.toml
	@mkdir -p $(@D:/spec=)
	$(CROSS) ac --corner $* --at cload=$(CROSS_LOADS) --at temp=$(cross_temp_$*) --at vcm=2.5 \
	    --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

build/crossings/%/mc_ac/spec/values.csv: build/gds/fcamp.gds build/benches/ac.spice study/crossings.toml
	@mkdir -p $(@D:/spec=)
	$(CROSS_MC) ac --corner $* --at vdd=$(cross_mc_vdd) --at vcm=$(cross_mc_vcm_$*) --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

build/crossings/%/mc_slew/spec/values.csv: build/gds/fcamp.gds build/benches/slew.spice study/crossings.toml
	@mkdir -p $(@D:/spec=)
	$(CROSS_MC) slew --corner $* --at vdd=$(cross_mc_vdd) --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

# the operating area on the schematic, where the devices keep their names
build/crossings/%/oparea/spec/values.csv: build/netlist/fcamp.spice study/oparea.tcl study/crossings.toml
	@mkdir -p $(@D:/spec=)
	$(CROSS) oparea --corner $* --schematic --at vdd=$(CROSS_VDD) --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

# and once on the extracted layout, to set its largest figures beside the schematic's
build/crossings/ss_hot/oparea_layout/spec/values.csv: build/gds/fcamp.gds study/oparea.tcl study/crossings.toml
	@mkdir -p $(@D:/spec=)
	$(CROSS) oparea --corner ss_hot --at vdd=$(CROSS_VDD) --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

# the wires scaled to the kit's R and C corners, beside a run at 1.0: the crossings low for ss and
# high for ff, and the R and C that ss_hot and ff_cold name but that reach the kit's models only
WIRES_LOW := --at wire_r=1.0,0.847 --at wire_c=1.0,0.81
WIRES_HIGH := --at wire_r=1.0,1.153 --at wire_c=1.0,1.19
wires_ss_hot := $(WIRES_HIGH)
wires_ff_cold := $(WIRES_LOW)
wires_ss_hot_low_rc := $(WIRES_LOW)
wires_ff_cold_high_rc := $(WIRES_HIGH)

build/crossings/%/wires/spec/values.csv: build/gds/fcamp.gds build/benches/ac.spice study/wires.toml study/wires.tcl
	@mkdir -p $(@D:/spec=)
	signoff sim study/wires.toml --samples 0 -j 2 wires --corner $* $(wires_$*) \
	    --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

# The datasheet's table of electrical characteristics, from a sign-off run's spec/values.csv:
# `make datasheet-table SIGNOFF_RUN=FOLDER SIGNOFF_COMMIT=HASH`, for the run of CI on that commit,
# and DESIGN=lshv or DESIGN=fcamp_ls for the table of that block in its folder under doc/.
DESIGN ?= fcamp
SIGNOFF_RUN ?= build/signoff/$(DESIGN)
SIGNOFF_COMMIT ?= $(shell git rev-parse --short HEAD)
table_folder_fcamp := doc/datasheet
table_folder_lshv := doc/lshv
table_folder_fcamp_ls := doc/fcamp_ls

.PHONY: datasheet-table
datasheet-table:
	@mkdir -p build/datasheet $(table_folder_$(DESIGN))
	{ echo ".. generated by make datasheet-table (study/characteristics.tcl) from the run's spec/values.csv"; echo; \
	  tclsh study/characteristics.tcl signoff/$(DESIGN).toml $(SIGNOFF_RUN) \
	    -run "signoff run signoff/$(DESIGN).toml, in .ci/run on a clean clone of commit $(SIGNOFF_COMMIT)"; \
	} > build/datasheet/$(DESIGN)_characteristics.rst
	cp build/datasheet/$(DESIGN)_characteristics.rst $(table_folder_$(DESIGN))/$(DESIGN)_characteristics.rst

# The typical rows of doc/datasheet/fcamp_typical.rst, run once outside CI: `make -j2 datasheet-typical`.
# Each corner is one `signoff sim` of the rejection, noise and full-power benches on the extracted
# layout, one ngspice at a time; tt makes the table and the two extreme corners its spread.
DATASHEET := signoff sim study/datasheet.toml --samples 0 -j 1
DATASHEET_CORNERS := tt ss_hot ff_cold
DATASHEET_BENCHES := rejection noise fpbw

.PHONY: datasheet-typical
datasheet-typical: $(DATASHEET_CORNERS:%=build/datasheet/%/spec/values.csv)
	@mkdir -p doc/datasheet
	{ echo ".. generated by make datasheet-typical (study/datasheet.tcl) on commit $$(git rev-parse --short HEAD)"; echo; \
	  tclsh study/datasheet.tcl $(DATASHEET_CORNERS:%=build/datasheet/%); } > build/datasheet/fcamp_typical.rst
	cp build/datasheet/fcamp_typical.rst doc/datasheet/fcamp_typical.rst

build/datasheet/%/spec/values.csv: build/gds/fcamp.gds $(DATASHEET_BENCHES:%=build/benches/%.spice) study/datasheet.toml
	@mkdir -p $(@D:/spec=)
	$(DATASHEET) $(DATASHEET_BENCHES) --corner $* --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1
	! grep "gave no value" $(@D:/spec=).txt

# The figures of doc/fcamp_datasheet.rst, run once outside CI: `make datasheet-plots`, which needs
# matplotlib. Each run takes two cores, so make is run without -j. Each run records its commit and
# command in made.txt for the captions, the commit taken as the run starts.
PLOTS_SIM := signoff sim signoff/fcamp.toml --samples 0 -j 2
plots_open_loop := ac swing --corner tt,ss_hot,ff_cold --at vdd=5.0
plots_slew := slew --corner tt
plots_supply := supply --corner tt,ss_hot,ff_cold,sf_hot,fs_cold --at temp=-40,0,27,85,125

PLOTS_RUNS := open_loop slew supply
PLOTS_LVS := signoff run signoff/fcamp.toml --only lvs -j 2

.PHONY: datasheet-plots
datasheet-plots: $(PLOTS_RUNS:%=build/datasheet/%/made.txt) build/datasheet/lvs/made.txt build/lef/fcamp.lef
	python3 study/datasheet_plots.py plots --runs build/datasheet --out doc/datasheet

$(PLOTS_RUNS:%=build/datasheet/%/made.txt): build/datasheet/%/made.txt: build/gds/fcamp.gds \
		$(foreach b,ac slew swing supply,build/benches/$(b).spice)
	@mkdir -p $(@D)
	git describe --always --dirty --abbrev=7 > $(@D).commit
	$(PLOTS_SIM) $(plots_$*) --out $(@D) > $(@D).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D).txt
	{ cat $(@D).commit; echo "$(PLOTS_SIM) $(plots_$*) --out $(@D)"; } > $@

# fcamp.area_um2 comes from the lvs check
build/datasheet/lvs/made.txt: build/gds/fcamp.gds build/netlist/fcamp.spice
	@mkdir -p $(@D)
	git describe --always --dirty --abbrev=7 > $(@D).commit
	$(PLOTS_LVS) --out $(@D) > $(@D).txt 2>&1
	{ cat $(@D).commit; echo "$(PLOTS_LVS) --out $(@D)"; } > $@

# The device table of doc/lshv.rst, run outside CI: `make lshv-devices`. One ngspice run for each
# process corner, each at -40 C, 27 C and 125 C.
.PHONY: lshv-devices
lshv-devices:
	@mkdir -p build/devices doc/lshv
	{ echo ".. generated by make lshv-devices (study/devices.tcl) on commit $$(git rev-parse --short HEAD)"; echo; \
	  tclsh study/devices.tcl build/devices; } > build/devices/devices.rst
	cp build/devices/devices.rst doc/lshv/devices.rst

# The crossing study of lshv in doc/lshv.rst, section Crossings, run once outside CI: `make -j4 lshv-crossings`.
# Each locked corner stands for its process, and --at sets the temperature and both supplies. shift and
# seq share one run for each process and release has its own, each in its own folder under
# build/lshv_crossings/ with one ngspice at a time. release ramps vddl itself, so it takes no vddl.
LSHV_CROSS := signoff sim study/lshv.toml --samples 0 -j 1
LSHV_CORNERS := tt ss_hot ff_cold sf_cold fs_hot
LSHV_TEMP := -40,125
LSHV_VDD := 4.5,5.5
LSHV_VDDL := 1.62,1.98
LSHV_RUNS := $(foreach c,$(LSHV_CORNERS),build/lshv_crossings/$(c)/benches build/lshv_crossings/$(c)/release)
comma := ,
LSHV_DEPS := build/gds/lshv.gds build/netlist/lshv.spice study/lshv.toml signoff/lshv.toml signoff/lshv.limits.toml

.PHONY: lshv-crossings
lshv-crossings: $(LSHV_RUNS:%=%/spec/values.csv) study/lshv_crossings.tcl study/crossings.tcl
	@mkdir -p doc/lshv
	{ echo ".. generated by make lshv-crossings (study/lshv_crossings.tcl) on commit $$(git rev-parse --short HEAD)"; echo; \
	  tclsh study/lshv_crossings.tcl study/lshv.toml -corners "$(LSHV_CORNERS)" -temp "$(subst $(comma), ,$(LSHV_TEMP))" \
	    -vdd "$(subst $(comma), ,$(LSHV_VDD))" -vddl "$(subst $(comma), ,$(LSHV_VDDL))" $(LSHV_RUNS); } > build/lshv_crossings/crossings.rst
	cp build/lshv_crossings/crossings.rst doc/lshv/crossings.rst

build/lshv_crossings/%/benches/spec/values.csv: $(LSHV_DEPS) build/benches/shift.spice build/benches/seq.spice
	@mkdir -p $(@D:/spec=)
	$(LSHV_CROSS) shift seq --corner $* --at temp=$(LSHV_TEMP) --at vdd=$(LSHV_VDD) --at vddl=$(LSHV_VDDL) \
	    --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt

build/lshv_crossings/%/release/spec/values.csv: $(LSHV_DEPS) build/benches/release.spice
	@mkdir -p $(@D:/spec=)
	$(LSHV_CROSS) release --corner $* --at temp=$(LSHV_TEMP) --at vdd=$(LSHV_VDD) \
	    --out $(@D:/spec=) > $(@D:/spec=).txt 2>&1 $(CROSS_KEEP)
	! grep "gave no value" $(@D:/spec=).txt
