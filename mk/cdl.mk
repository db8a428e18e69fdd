# xschem runs under an empty HOME of its own, so neither ~/.xschem nor a parallel run can change
# the netlist. Its first line holds an absolute path and is replaced by the command's name.

CDL_CELLS ?= sulk_inv_st_1 sulk_xxn2_1 sulk_ha_1
CDL_BUILD := $(patsubst %,build/cdl/%.cdl,$(CDL_CELLS))
CDL_VIEWS := $(foreach c,$(CDL_CELLS),cells/$(c)/$(c).cdl)
XSCHEM ?= xschem
CDL_XSCHEM_TCL := set top_is_subckt 1; set undo_type memory

.PHONY: cdl cdl-views
cdl: $(CDL_BUILD)

# a pattern rule substitutes only the first % of a prerequisite, so each cell's .sch and .sym
# are added one by one
$(foreach c,$(CDL_CELLS),$(eval build/cdl/$(c).cdl: cells/$(c)/$(c).sch cells/$(c)/$(c).sym))

build/cdl/%.cdl: tech/xschemrc mk/cdl.mk
	@mkdir -p build/cdl
	@rm -f build/cdl/$*.raw.spice $@
	h=$$(mktemp -d) && mkdir -p $$h/.xschem && \
	  HOME=$$h $(XSCHEM) -n -s -q -x --rcfile tech/xschemrc --tcl '$(CDL_XSCHEM_TCL)' \
	    -o build/cdl -N $*.raw.spice cells/$*/$*.sch; rc=$$?; rm -rf $$h; test $$rc -eq 0
	@head -1 build/cdl/$*.raw.spice | grep -q '^\*\* sch_path: ' || \
	  { echo "cdl: $*: xschem's first line is not its sch_path line" >&2; exit 1; }
	@grep -qx '\.subckt $* .*' build/cdl/$*.raw.spice || \
	  { echo "cdl: $*: no .subckt $* in the netlist" >&2; exit 1; }
	@n=$$(grep -c '^C {sky130_fd_pr/' cells/$*/$*.sch); m=$$(grep -c '^XM' build/cdl/$*.raw.spice); \
	  test "$$n" -eq "$$m" || { echo "cdl: $*: $$n devices drawn, $$m netlisted" >&2; exit 1; }
	{ echo "* cells/$*/$*.cdl made by: make build/cdl/$*.cdl (mk/cdl.mk: xschem -n -s -q -x --rcfile tech/xschemrc --tcl '$(CDL_XSCHEM_TCL)' -o build/cdl -N $*.raw.spice cells/$*/$*.sch; sch_path line replaced)"; \
	  tail -n +2 build/cdl/$*.raw.spice; } > $@.tmp
	@! grep -n '$(CURDIR)' $@.tmp || { echo "cdl: $*: absolute path in the netlist" >&2; rm -f $@.tmp; exit 1; }
	@mv $@.tmp $@ && rm -f build/cdl/$*.raw.spice

cdl-views: $(CDL_BUILD)
	@for c in $(CDL_CELLS); do cp build/cdl/$$c.cdl cells/$$c/$$c.cdl; done
