COSIM_DIR ?= build/cosim
COSIM_LIB := $(COSIM_DIR)/bugalo_cosim.so
COSIM_SOURCES ?= $(sort $(wildcard rtl/*_pkg.sv)) $(filter-out %_pkg.sv,$(sort $(wildcard rtl/*.sv)))
COSIM_SHIM_SOURCE ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts/src)
COSIM_VERILATOR_FLAGS ?= --top-module bugalo_cosim -Wno-fatal

.PHONY: cosim

cosim: $(COSIM_LIB)

# the stock shim cannot pass outputs wider than 32 bits, deletes the
# verilator context when setup returns and never hands sim_args on, so
# plusargs are lost. a patched copy goes first on the sourcepath that
# vlnggen searches.
$(COSIM_DIR)/shim/verilator_shim.cpp: $(COSIM_SHIM_SOURCE)/verilator_shim.cpp rtl/cosim.mk
	rm -rf $(COSIM_DIR)/shim
	mkdir -p $(COSIM_DIR)/shim
	cp -r $(COSIM_SHIM_SOURCE)/ngspice $(COSIM_SHIM_SOURCE)/verilator_main.cpp $(COSIM_DIR)/shim/
	sed -e '/#include "Vlng.h"/a template <typename T> static inline unsigned cosim_bit(const T &value, int i) { return (unsigned)((value >> i) & 1U); }' \
	    -e '/#include "Vlng.h"/a template <std::size_t W> static inline unsigned cosim_bit(const VlWide<W> &value, int i) { return (value.at(i >> 5) >> (i & 31)) & 1U; }' \
	    -e 's/#define VL_DATA(size, name, msb, lsb)/#define VL_DATA(size, name, msb, lsb, ...)/' \
	    -e 's/topp->name & (1 << i)/cosim_bit(topp->name, i)/' \
	    -e 's/const std::unique_ptr<VerilatedContext> contextp{new VerilatedContext};/VerilatedContext *contextp = new VerilatedContext;/' \
	    -e 's/Vlng \*topp{new Vlng{contextp.get()}};/contextp->commandArgs(pinfo->sim_argc, (const char **)pinfo->sim_argv);\n    Vlng *topp{new Vlng{contextp}};/' \
	    $< > $@.tmp
	test $$(grep -c 'cosim_bit\|commandArgs\|lsb, \.\.\.)' $@.tmp) -eq 11
	mv $@.tmp $@

# vlnggen names its output after a .v file and finds none among .sv
# sources, so the library comes out as .so and is renamed here
$(COSIM_LIB): $(COSIM_SOURCES) $(COSIM_DIR)/shim/verilator_shim.cpp
	rm -rf $(COSIM_DIR)/work
	mkdir -p $(COSIM_DIR)/work
	printf 'set num_threads=1\nset sourcepath = ( %s $$sourcepath )\n' $(abspath $(COSIM_DIR)/shim) > $(COSIM_DIR)/work/.spiceinit
	cd $(COSIM_DIR)/work && ngspice vlnggen -- $(COSIM_VERILATOR_FLAGS) $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $(COSIM_DIR)/work/.so || { tail -40 $(COSIM_DIR)/work/vlnggen.log; echo "cosim: vlnggen failed, see $(COSIM_DIR)/work/vlnggen.log" >&2; exit 1; }
	mv $(COSIM_DIR)/work/.so $@

# the monitor bench's own library, the counter alone behind its wrapper
MONITOR_LIB := $(COSIM_DIR)/monitor_cosim.so
MONITOR_SOURCES := rtl/gray_register.sv rtl/freq_counter.sv rtl/monitor_cosim.sv

.PHONY: monitor_cosim

cosim: $(MONITOR_LIB)

monitor_cosim: $(MONITOR_LIB)

$(MONITOR_LIB): $(MONITOR_SOURCES) $(COSIM_DIR)/shim/verilator_shim.cpp
	rm -rf $(COSIM_DIR)/monitor
	mkdir -p $(COSIM_DIR)/monitor
	printf 'set num_threads=1\nset sourcepath = ( %s $$sourcepath )\n' $(abspath $(COSIM_DIR)/shim) > $(COSIM_DIR)/monitor/.spiceinit
	cd $(COSIM_DIR)/monitor && ngspice vlnggen -- --top-module monitor_cosim -Wno-fatal $(abspath $(MONITOR_SOURCES)) > vlnggen.log 2>&1 || true
	@test -f $(COSIM_DIR)/monitor/.so || { tail -40 $(COSIM_DIR)/monitor/vlnggen.log; echo "cosim: vlnggen failed, see $(COSIM_DIR)/monitor/vlnggen.log" >&2; exit 1; }
	mv $(COSIM_DIR)/monitor/.so $@
