# Drawn analog blocks: KLayout scripts from the kit's PCells, run from the project root, then the macro
# assembled from them and its abstract view

PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
LAYOUT_CELLS := dvbe_core vbe_converter startup bias_mirror starved_ring ring_buffer

.PHONY: layout extracted layout-plots

# The PCell library writes fixed-name files in the temporary folder, so the cells are built one after
# another in a single recipe, in a temporary folder of this build's own, because sign-off builds the
# planted faults' copies at the same time.
layout:
	@mkdir -p $(LAYOUT_BUILD)
	pcells=$$(mktemp -d) && for cell in $(LAYOUT_CELLS); do \
	  TMPDIR=$$pcells $(PYTHON_EXE) layout/$$cell.py $(LAYOUT_BUILD)/$$cell.gds || exit 1; done; rm -rf $$pcells
	$(PYTHON_EXE) layout/tsense.py $(LAYOUT_BUILD)/tsense.gds
	$(PYTHON_EXE) layout/abstract.py $(LAYOUT_BUILD)/tsense.gds $(LAYOUT_BUILD)/tsense.lef

# Each leaf's extraction less its shorted dummies, for the whole-circuit benches, and the assembled
# macro's, for the power bench. It is a target of its own because the extraction matches the layout
# against its schematic, and a planted layout fault must reach its configuration's LVS rather than stop
# its build.
extracted: layout
	for cell in $(LAYOUT_CELLS); do signoff extract signoff/$$cell.toml && \
	  python3 -m tsense.netlist build/extracted/$$cell.spice $(LAYOUT_BUILD)/$$cell.extracted.spice || exit 1; done
	signoff extract signoff/tsense_macro.toml tsense
	python3 -m tsense.netlist build/extracted/tsense.spice $(LAYOUT_BUILD)/tsense.extracted.spice

# the layout pictures and the macro's floorplan plot; the area split is printed
layout-plots: layout
	$(PYTHON_EXE) scripts/layout_plots.py $(LAYOUT_CELLS) tsense
	python3 scripts/floorplan.py $(LAYOUT_BUILD)/tsense.gds doc/plots/floorplan.png
