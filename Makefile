MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH ?= tclsh
PYTHON ?= python3

# size tables to build; make SIZES=path/to/table builds a table of one's own
SIZES ?= primitives/sizes.tbl primitives/sweep.tbl
SOURCES = $(wildcard naptile/*.tcl) primitives/build.tcl $(SIZES)
CELLS = $(shell awk '$$1 !~ /^\#/ && $$1 != "kit" && NF {print $$1}' $(SIZES))

.PHONY: all test check-layout design-point signoff clean lef FORCE

all: build/primitives.stamp

# rewritten only when the list of tables changes, so that a new SIZES rebuilds
build/sizes.list: FORCE
	@mkdir -p build
	@echo "$(SIZES)" | cmp -s - $@ || echo "$(SIZES)" > $@

build/primitives.stamp: $(SOURCES) build/sizes.list
	@mkdir -p build
	SIZES="$(SIZES)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) primitives/build.tcl < /dev/null > build/primitives.log 2>&1 \
		|| { tail -n 30 build/primitives.log; exit 1; }
	@grep '^built ' build/primitives.log
	@touch $@

# copy the built LEF views over the committed ones
lef: all
	cp build/lef/*.lef lef/

test: all
	$(TCLSH) tests/run.tcl

check-layout: all
	$(PYTHON) checks/layout.py --build build $(CELLS)

design-point:
	PDK_ROOT=$(PDK_ROOT) $(TCLSH) scripts/design_point.tcl scripts/design_point.in signoff/corners-full.toml signoff/corners-ci.toml

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/channel.toml

clean:
	rm -rf build
