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

# the kit's fa_1, extracted, for step 5
$(SIZING_FA):
	signoff extract signoff/sulk.toml sky130_fd_sc_hd__fa_1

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

# sizing step 5 of the small cells, each in its own ngspice session; the half adder takes
# sulk_xxn2_1's core, so it waits for that cell, and the other two run side by side
STEP5_CELLS := sulk_xxn2_1 sulk_inv_st_1 sulk_ha_1
STEP5_OUT := $(STEP5_CELLS:%=build/sizing/step5/%/results.csv)
STEP5_SRC := sizing/step5.tcl sizing/size.tcl sizing/vmin.tcl sizing/measure.tcl sizing/devmap_read.tcl \
             sizing/limits.tcl tech/spice_options.spice mk/sizing.mk

.PHONY: step5

step5:
	$(MAKE) -j3 $(STEP5_OUT)

$(foreach c,$(STEP5_CELLS),$(eval build/sizing/step5/$(c)/results.csv: build/cdl/$(c).cdl cells/$(c)/cell.tcl))
build/sizing/step5/sulk_ha_1/results.csv: build/sizing/step5/sulk_xxn2_1/results.csv

build/sizing/step5/%/results.csv: $(STEP5_SRC)
	@mkdir -p build/sizing/step5
	tclsh sizing/size.tcl -step5 $* > build/sizing/step5/$*.log 2>&1 || { tail -20 build/sizing/step5/$*.log; exit 1; }
