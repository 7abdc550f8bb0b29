PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUT_CELLS := rgc_core div_mirror injector shaper peak_detector
LAYOUT_PLOTS := $(LAYOUT_CELLS:%=doc/%_layout.png)

.PHONY: layouts layout-plots

layouts: $(LAYOUT_CELLS:%=build/gds/%.gds)

# GDS
# A layout script writes the file named in $GDS_OUT. Magic leaves EXTBlock out
# of rppd, so its output goes through the fix-up before it counts.
build/gds/%.gds: layout/%.tcl layout/devices.tcl scripts/gds_extblock.py mk/layout.mk
	@test -f "$(MAGICRC)" || { echo "missing $(MAGICRC)" >&2; exit 1; }
	@mkdir -p build/magic/$* $(@D)
	rm -f $@ build/magic/$*/$*.gds
	cd build/magic/$* && GDS_OUT=$*.gds magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< </dev/null >magic.log 2>&1 || { tail -20 magic.log; exit 1; }
	@! grep -n "Error parsing\|^Error" build/magic/$*/magic.log || { echo "$<: Magic reported an error" >&2; exit 1; }
	@test -s build/magic/$*/$*.gds || { echo "$<: wrote no GDS (build/magic/$*/magic.log)" >&2; exit 1; }
	$(PYTHON_EXE) scripts/gds_extblock.py build/magic/$*/$*.gds $@

# PLOTS
layout-plots: $(LAYOUT_PLOTS)

doc/%_layout.png: build/gds/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@
	@echo "generated $@ from $<"
