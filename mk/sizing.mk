# SIZING_ADDERS names entries of sizing/modules.tcl; size.tcl refuses a placeholder
SIZING_ADDERS ?= hlm4 hyb
SIZING_SRC := sizing/size.tcl sizing/measure.tcl sizing/search.tcl sizing/modules.tcl sizing/limits.tcl sizing/ngpipe.tcl \
              tech/spice_options.spice mk/sizing.mk
SIZING_FA := build/extracted/sky130_fd_sc_hd__fa_1.spice
SIZING_OUT := build/sizing/report.md build/sizing/sizes.tcl build/sizing/results.csv

.PHONY: sizing sizing-views

sizing: build/sizing/results.csv

# each adder's schematic netlist
$(foreach a,$(SIZING_ADDERS),$(eval \
  build/sizing/$(a)/results.csv: build/cdl/$(shell tclsh sizing/size.tcl -cells $(a)).cdl))
$(foreach a,$(SIZING_ADDERS),$(eval \
  build/cdl/$(shell tclsh sizing/size.tcl -cells $(a)).cdl: \
    $(foreach f,sch sym,cells/$(shell tclsh sizing/size.tcl -cells $(a))/$(shell tclsh sizing/size.tcl -cells $(a)).$(f))))

build/sizing/%/results.csv: $(SIZING_SRC) $(SIZING_FA)
	tclsh sizing/size.tcl $*

build/sizing/results.csv: $(SIZING_ADDERS:%=build/sizing/%/results.csv)
	tclsh sizing/size.tcl -merge $(SIZING_ADDERS)

# kit cells extracted, for the study's step 5 and beside sizing step 5
build/extracted/sky130_fd_sc_hd__%.spice:
	signoff extract signoff/sulk.toml sky130_fd_sc_hd__$*

sizing-views:
	@for f in $(SIZING_OUT); do test -f $$f || { echo "sizing-views: no $$f (make sizing first)" >&2; exit 1; }; done
	cp $(SIZING_OUT) sizing/

# the device map, build/devmap/devices.md, copied to sizing/ by devmap-views
.PHONY: devmap devmap-views

devmap:
	tclsh sizing/devmap.tcl

devmap-views:
	@test -f build/devmap/devices.md || { echo "devmap-views: no build/devmap/devices.md (make devmap first)" >&2; exit 1; }
	cp build/devmap/devices.md sizing/devices.md

# sizing step 5, each cell in its own ngspice session, side by side; the half adder and the
# adders take sulk_xxn2_1's core from sizing/sizes.tcl
STEP5_CELLS := sulk_xxn2_1 sulk_inv_st_1 sulk_ha_1 sulk_fa_hlm4_1 sulk_fa_hyb_1
STEP5_OUT := $(STEP5_CELLS:%=build/sizing/step5/%/results.csv)
STEP5_SRC := sizing/step5.tcl sizing/size.tcl sizing/vmin.tcl sizing/measure.tcl sizing/devmap_read.tcl sizing/ngpipe.tcl \
             sizing/limits.tcl tech/spice_options.spice mk/sizing.mk

.PHONY: step5

STEP5_JOBS ?= 1

step5:
	$(MAKE) -j5 $(STEP5_OUT)

$(foreach c,$(STEP5_CELLS),$(eval build/sizing/step5/$(c)/results.csv: build/cdl/$(c).cdl cells/$(c)/cell.tcl))

build/sizing/step5/%/results.csv: $(STEP5_SRC)
	@mkdir -p build/sizing/step5
	tclsh sizing/size.tcl -step5 $* -jobs $(STEP5_JOBS) > build/sizing/step5/$*.log 2>&1 || { tail -20 build/sizing/step5/$*.log; exit 1; }

# the kit's nearest cells extracted on step 5's bench
STEP5_KITS := xor2_1 xnor2_1 ha_1 inv_1 fa_1

.PHONY: step5-kit

step5-kit: build/sizing/step5/kit/report.md

build/sizing/step5/kit/report.md: $(STEP5_KITS:%=build/extracted/sky130_fd_sc_hd__%.spice) $(STEP5_SRC)
	@mkdir -p build/sizing/step5
	tclsh sizing/size.tcl -step5-kit -jobs $(STEP5_JOBS) > build/sizing/step5/kit.log 2>&1 || { tail -20 build/sizing/step5/kit.log; exit 1; }
