PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Every drawn block has layout/BLOCK.tcl, cells/BLOCK.spice and signoff/BLOCK.toml.
DRAWN := array ladder preamp2 latch lshift
DRAWN_GDS := $(DRAWN:%=$(LAYOUT_BUILD)/%.gds)

.PHONY: layout layout-png

# LAYOUT
# Magic loads a cell from the working folder when a .mag of that name is
# there, so each block's folder is emptied before its run.
layout: $(DRAWN_GDS)

$(LAYOUT_BUILD)/%.gds: layout/%.tcl
	@rm -rf $(LAYOUT_BUILD)/$* $@ && mkdir -p $(LAYOUT_BUILD)/$*
	@cd $(LAYOUT_BUILD)/$* && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/$< \
		> magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }
	@test -s $(LAYOUT_BUILD)/$*/$*.gds || { tail -20 $(LAYOUT_BUILD)/$*/magic.log; exit 1; }
	@mv $(LAYOUT_BUILD)/$*/$*.gds $@
	@grep '^$* size' $(LAYOUT_BUILD)/$*/magic.log

# PICTURES FOR THE DOCUMENTS
# The quantiser picture places the ladder under the array and a column over each channel.
layout-png: $(DRAWN_GDS)
	$(PYTHON_EXE) scripts/layout_png.py $(LAYOUT_BUILD)/array.gds doc/array_layout.png
	cd scripts && $(PYTHON_EXE) quantiser_png.py $(CURDIR)/$(LAYOUT_BUILD) $(CURDIR)/doc/quantiser_layout.png

# The sign-off of the drawn blocks reads their GDS.
test: layout
signoff: layout

# EXTRACTIONS FOR THE CONVERTER'S BENCHES
# Magic's extraction through signoff, with the parallel fingers joined.
SIGNOFF ?= signoff
PYTHON ?= python3
EXTRACTED := build/extracted

.PHONY: extracted
extracted: $(DRAWN:%=$(EXTRACTED)/%_merged.spice)

$(EXTRACTED)/%_merged.spice: $(LAYOUT_BUILD)/%.gds cells/%.spice signoff/%.toml scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) scripts/merge_fingers.py $(EXTRACTED)/$*.spice $@

test: extracted
signoff: extracted
