SHELL := /bin/bash
CELLS := sulk_inv_st_1 sulk_xxn2_1 sulk_ha_1 sulk_fa_hlm4_1 sulk_fa_hyb_1
# schematics only so far
SCH_CELLS :=
ifeq ($(PDK_ROOT),)
$(error PDK_ROOT is not set: it names the folder that holds the sky130A kit)
endif
export PDK_ROOT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
TOOLS := magic netgen xschem ngspice tclsh signoff openroad

# the included makefiles name targets first, so the default goal is set here
.DEFAULT_GOAL := all

CDL_CELLS := $(CELLS) $(SCH_CELLS)
include mk/cdl.mk
include mk/sizing.mk

MAG  := $(CELLS:%=build/mag/%.mag)
LEF  := $(CELLS:%=build/lef/%.lef)
GDS  := $(CELLS:%=build/gds/%.gds)
VLOG := $(CELLS:%=build/verilog/%.v) $(SCH_CELLS:%=build/verilog/%.v)
CDL  := $(CDL_CELLS:%=build/cdl/%.cdl)

.PHONY: all tools built views signoff test test-unit test-signoff test-post clean
.DELETE_ON_ERROR:

all: signoff

# a missing tool stops the build here, by name
tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "missing tool: $$t" >&2; exit 1; }; done
	@test -f $(MAGICRC) || { echo "missing $(MAGICRC) (PDK_ROOT=$(PDK_ROOT))" >&2; exit 1; }

built: tools $(MAG) $(LEF) $(GDS) $(VLOG) $(CDL)

# layout: the cell's Magic Tcl script over tech/template.tcl
$(foreach c,$(CELLS),$(eval build/mag/$(c).mag: cells/$(c)/$(c).tcl))
build/mag/%.mag: tech/template.tcl tech/xor_core.tcl sizing/sizes.tcl sizing/sizes_of.tcl sizing/limits.tcl | tools
	@mkdir -p build/mag build/log
	@rm -f $@
	$(MAGIC) cells/$*/$*.tcl > build/log/mag_$*.log 2>&1 || { cat build/log/mag_$*.log; exit 1; }
	@! grep -n '^Error' build/log/mag_$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "no $@ written; see build/log/mag_$*.log" >&2; exit 1; }

# LEF and GDS from the committed layout
$(foreach c,$(CELLS),$(eval build/lef/$(c).lef: cells/$(c)/$(c).mag))
build/lef/%.lef: tech/lef_write.tcl | tools
	@mkdir -p build/lef build/log
	@rm -f $@
	CELL=$* $(MAGIC) tech/lef_write.tcl > build/log/lef_$*.log 2>&1 || { cat build/log/lef_$*.log; exit 1; }
	@! grep -n '^Error' build/log/lef_$*.log || { rm -f $@; exit 1; }
	@grep -q "^END $*" $@ || { echo "no macro $* in $@" >&2; exit 1; }

$(foreach c,$(CELLS),$(eval build/gds/$(c).gds: cells/$(c)/$(c).mag))
build/gds/%.gds: tech/gds_write.tcl | tools
	@mkdir -p build/gds build/log
	@rm -f $@
	CELL=$* $(MAGIC) tech/gds_write.tcl > build/log/gds_$*.log 2>&1 || { cat build/log/gds_$*.log; exit 1; }
	@! grep -n '^Error' build/log/gds_$*.log || { rm -f $@; exit 1; }
	@test -s $@ || { echo "no $@ written" >&2; exit 1; }

# functional Verilog from the cell's definition
$(foreach c,$(CELLS) $(SCH_CELLS),$(eval build/verilog/$(c).v: cells/$(c)/cell.tcl))
build/verilog/%.v: tech/verilog_write.tcl
	tclsh tech/verilog_write.tcl $* $@

# copies built views to their committed paths; generators never write there
views: $(MAG) $(VLOG) cdl-views
	@for c in $(CELLS); do cp build/mag/$$c.mag cells/$$c/$$c.mag; done
	@for c in $(CELLS) $(SCH_CELLS); do cp build/verilog/$$c.v cells/$$c/$$c.v; done
	$(MAKE) $(LEF)
	@for c in $(CELLS); do cp build/lef/$$c.lef cells/$$c/$$c.lef; done

# the project's sign-off; only a last line of SIGNOFF PASS is signed off
signoff: built
	@mkdir -p build/log
	signoff run signoff/sulk.toml 2>&1 | tee build/log/signoff.log; test $${PIPESTATUS[0]} -eq 0

# every stage runs, the summary line counts them all, and any failed stage fails the command
test:
	@mkdir -p build/test; rm -f build/test/*.counts
	-@$(MAKE) --no-print-directory test-unit
	-@$(MAKE) --no-print-directory test-signoff
	-@$(MAKE) --no-print-directory test-post
	@tclsh tests/summary.tcl build/test/unit.counts build/test/signoff.counts build/test/post.counts

test-unit:
	tclsh tests/run.tcl unit tests/unit

# build and sign off: PASS and OPEN pass, FAIL and ERROR fail
test-signoff:
	@mkdir -p build/test build/log
	@echo "0 1" > build/test/signoff.counts
	@echo "---- signoff/pending (every open item, with its reason) ----"; cat signoff/pending
	$(MAKE) --no-print-directory built
	@rc=0; signoff run signoff/sulk.toml > build/log/signoff.log 2>&1 || rc=$$?; cat build/log/signoff.log; \
	  v=$$(tail -n 1 build/log/signoff.log); echo "stage signoff: exit $$rc, $$v"; \
	  case "$$rc $$v" in "0 SIGNOFF PASS"*|"0 SIGNOFF OPEN"*) echo "1 0" > build/test/signoff.counts;; *) exit 1;; esac

test-post:
	tclsh tests/run.tcl post tests/post

clean:
	rm -rf build
