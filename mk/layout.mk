PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

# ARRAY LAYOUT
# Magic loads a cell from the working folder when a .mag of that name is
# there, so the folder is emptied before every run.
layout: $(LAYOUT_BUILD)/array.gds

$(LAYOUT_BUILD)/array.gds: layout/array.tcl
	@rm -rf $(LAYOUT_BUILD) && mkdir -p $(LAYOUT_BUILD)
	@cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGIC_RC) $(CURDIR)/layout/array.tcl \
		> magic.log 2>&1 < /dev/null || { tail -20 magic.log; exit 1; }
	@test -s $@ || { tail -20 $(LAYOUT_BUILD)/magic.log; exit 1; }
	@grep '^array size' $(LAYOUT_BUILD)/magic.log

# PICTURE FOR THE DOCUMENTS
layout-png: $(LAYOUT_BUILD)/array.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/array_layout.png

# The sign-off of the drawn array reads the GDS.
test: layout
signoff: layout

# EXTRACTED ARRAY FOR THE CONVERTER'S BENCHES
# Magic's extraction through signoff, with the parallel fingers joined.
SIGNOFF ?= signoff
PYTHON ?= python3
EXTRACTED := build/extracted

.PHONY: extracted
extracted: $(EXTRACTED)/array_merged.spice

$(EXTRACTED)/array_merged.spice: $(LAYOUT_BUILD)/array.gds cells/array.spice scripts/merge_fingers.py
	$(SIGNOFF) extract signoff/array.toml array
	$(PYTHON) scripts/merge_fingers.py $(EXTRACTED)/array.spice $@

test: extracted
signoff: extracted
