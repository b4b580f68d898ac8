# CALIBRATION LOGIC
LOGIC_SOURCES := rtl/sanderling_cal_cosim.sv rtl/sanderling_cal.sv
LOGIC_LIBRARY := build/sanderling_cal_cosim.so
LOGIC_OBJECTS := build/sanderling_cal_cosim

.PHONY: logic
logic: $(LOGIC_LIBRARY)

# vlnggen names its library after a source ending in .v, so a build from
# .sv sources comes out as a bare ".so" and is renamed here. vlnggen also
# exits 0 when Verilator fails, and then the rename is what fails.
$(LOGIC_LIBRARY): $(LOGIC_SOURCES)
	rm -rf $(LOGIC_OBJECTS) $@
	mkdir -p $(LOGIC_OBJECTS)
	cd $(LOGIC_OBJECTS) && ngspice vlnggen -- -Wall --top-module sanderling_cal_cosim $(addprefix ../../,$(LOGIC_SOURCES))
	mv $(LOGIC_OBJECTS)/.so $@
