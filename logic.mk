# SEARCH AND TRACKER LOGIC
LOGIC_SOURCES := rtl/sanderling_logic_cosim.sv rtl/sanderling_logic.sv rtl/sanderling_cal.sv rtl/sanderling_track.sv
LOGIC_LIBRARY := build/sanderling_logic_cosim.so
LOGIC_OBJECTS := build/sanderling_logic_cosim

.PHONY: logic
logic: $(LOGIC_LIBRARY)

# vlnggen names its library after a source ending in .v, so a build from
# .sv sources comes out as a bare ".so" and is renamed here. vlnggen also
# exits 0 when Verilator fails, and then the rename is what fails.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_OBJECTS) $@
	mkdir -p $(LOGIC_OBJECTS)
	cd $(LOGIC_OBJECTS) && ngspice vlnggen -- -Wall --top-module sanderling_logic_cosim $(addprefix ../../,$(LOGIC_SOURCES))
	mv $(LOGIC_OBJECTS)/.so $@
