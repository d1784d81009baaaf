MAGIC_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC = magic -dnull -noconsole -rcfile $(MAGIC_RC)
LIBRARY = $(wildcard lib/*.tcl)

.PHONY: all layouts schematics test signoff clean

all: layouts signoff

# LAYOUTS
layouts: build/primitives.stamp build/schematics.stamp

build/primitives.stamp: $(LIBRARY) cells/primitives.tcl cells/primitive_sizes.tcl cells/stage_parts.tcl sizing/stage.tcl
	mkdir -p build
	$(MAGIC) cells/primitives.tcl > build/primitives.log 2>&1 || { tail -20 build/primitives.log; exit 1; }
	grep -c '^built ' build/primitives.log
	touch $@

# STAGE SCHEMATICS
schematics: build/schematics.stamp

build/schematics.stamp: build/primitives.stamp cells/schematics.tcl $(wildcard schematics/*.spice)
	tclsh cells/schematics.tcl build
	touch $@

# SIGNOFF
signoff: layouts
	signoff run signoff/primitives.toml
	signoff run signoff/mdac.toml

clean:
	rm -rf build

# TESTS
test: layouts check-rings sizing
	tests/run

# GUARD RINGS
.PHONY: check-rings
check-rings: layouts
	@pairs=$$(ls build/gds/pair_*.gds 2>/dev/null); \
	others=$$(ls build/gds/mirror_*.gds build/gds/switch_*.gds build/gds/inverter_*.gds build/gds/nand2_*.gds build/gds/nor2_*.gds build/gds/sr_latch_*.gds 2>/dev/null); \
	parts=$$(tclsh cells/device_parts.tcl) || exit 1; \
	if [ -z "$$pairs" ]; then echo "check-rings: no pair_*.gds in build/gds, run make layouts" >&2; exit 1; fi; \
	"$${PYTHON_EXE:?PYTHON_EXE is not set}" checks/guard_rings.py $$pairs $$others $$parts
	"$${PYTHON_EXE:?PYTHON_EXE is not set}" checks/guard_rings.py --rings build/gds/ring_*.gds

# SIZING
.PHONY: sizing
sizing:
	tclsh sizing/size_stage.tcl build/sizing

# LONG RECORDS
# Outside CI: the behavioural pipeline's long records, figures and plots
.PHONY: characterise
characterise:
	mkdir -p build/characterise
	"$${PYTHON_EXE:?PYTHON_EXE is not set}" analysis/characterise.py build/characterise
