# Layout of section B: Magic draws every level from layout/section_b.tcl, and the GDS of each
# checked cell gets the resistor markers that Magic leaves out.

LAYOUT_CHECKS := cccii_u1z1 cccii_bank_z1 cccii_bank_z2 cascode_bias cmfb biquad_b section_b
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout
layout: $(LAYOUT_CHECKS:%=build/layout/%.gds) build/layout/section_b.spice

build/layout/magic/done: layout/section_b.tcl cells/section_b.spice build/cells/cmfb.spice
	rm -rf build/layout/magic
	mkdir -p build/layout/magic
	cd build/layout/magic && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/section_b.tcl) < /dev/null > magic.log 2>&1
	@grep -q "^section_b: done" build/layout/magic/magic.log || { tail -20 build/layout/magic/magic.log; exit 1; }
	touch $@

build/layout/%.gds: build/layout/magic/done layout/finish_gds.py
	$(PYTHON_EXE) layout/finish_gds.py build/layout/magic/$*.gds build/layout/magic/$*.rhigh $@

build/layout/section_b.spice: layout/schematic.py cells/section_b.spice cells/cccii_bank.spice build/cells/cccii.spice build/cells/cascode_bias.spice build/cells/cmfb.spice
	python3 layout/schematic.py $@ $(filter-out layout/schematic.py,$^)

# picture of the drawn section for the documentation, remade by hand
.PHONY: layout-picture
layout-picture: build/layout/section_b.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py build/layout/section_b.gds doc/section_b.png 560 880
