MAGIC ?= magic
PDK_ROOT ?= /opt/pdk
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH ?= tclsh
PYTHON ?= python3
export PDK_ROOT

# the reference tables build into build/; make SIZES=path/name.tbl builds a
# table of one's own into build/name/, with the same subfolders
REFERENCE = primitives/sizes.tbl primitives/sweep.tbl
SIZES ?= $(REFERENCE)
ifeq ($(strip $(SIZES)),$(REFERENCE))
BUILD = build
else
ifneq ($(words $(SIZES)),1)
$(error SIZES takes one table of one's own at a time, not "$(SIZES)")
endif
TABLE = $(basename $(notdir $(SIZES)))
ifneq ($(filter $(TABLE),mag gds lef spice xschem ext bench signoff extracted design_point tests),)
$(error size table $(SIZES): build/$(TABLE) is a folder of the reference build, so give the table another name)
endif
BUILD = build/$(TABLE)
endif

# a refused row stops make before Magic starts, with the refusal alone
ifneq ($(filter-out clean distclean design-point,$(or $(MAKECMDGOALS),all)),)
REFUSAL := $(shell $(TCLSH) primitives/plan.tcl "$(REFERENCE)" $(SIZES) 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(REFUSAL))
endif
endif

SOURCES = $(wildcard naptile/*.tcl) primitives/build.tcl primitives/plan.tcl $(SIZES)
CELLS = $(shell awk '$$1 !~ /^\#/ && $$1 != "kit" && NF {print $$1}' $(SIZES))

.PHONY: all test check-layout design-point signoff clean distclean lef FORCE

all: $(BUILD)/primitives.stamp

# the blocks place the reference primitives, so only the reference build has them
BLOCKS = opamp inbuf
ifeq ($(BUILD),build)
all: build/blocks.stamp
endif

build/blocks.stamp: build/primitives.stamp naptile/block.tcl $(foreach block,$(BLOCKS),blocks/$(block)/build.tcl)
	@rm -f $@
	@for block in $(BLOCKS); do \
		echo "magic: building block $$block into build/, log in build/$$block.log"; \
		BUILD=build $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) blocks/$$block/build.tcl \
			< /dev/null > build/$$block.log 2>&1 \
			|| { sed -n '/^build: /,$$p' build/$$block.log | sed '1s/^build: //' | grep . \
				|| tail -n 30 build/$$block.log; exit 1; }; \
		grep '^built ' build/$$block.log; \
	done
	@touch $@

# rewritten only when the list of tables changes, so that a new SIZES rebuilds
$(BUILD)/sizes.list: FORCE
	@mkdir -p $(BUILD)
	@echo "$(SIZES)" | cmp -s - $@ || echo "$(SIZES)" > $@

# Magic's start-up lines stay in the log
$(BUILD)/primitives.stamp: $(SOURCES) $(BUILD)/sizes.list
	@mkdir -p $(BUILD)
	@rm -f $@
	@echo "magic: building $(words $(CELLS)) cells into $(BUILD)/, log in $(BUILD)/primitives.log"
	@SIZES="$(SIZES)" REFERENCE="$(REFERENCE)" BUILD="$(BUILD)" $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) \
		primitives/build.tcl < /dev/null > $(BUILD)/primitives.log 2>&1 \
		|| { sed -n '/^build: /,$$p' $(BUILD)/primitives.log | sed '1s/^build: //' | grep . \
			|| tail -n 30 $(BUILD)/primitives.log; exit 1; }
	@grep '^built ' $(BUILD)/primitives.log
	@touch $@

# copy the built LEF views over the committed ones
lef: all
	cp build/lef/*.lef lef/

test: all
	$(TCLSH) tests/run.tcl

check-layout: all
	$(PYTHON) checks/layout.py --build $(BUILD) $(CELLS)
ifeq ($(BUILD),build)
	$(PYTHON) checks/layout.py --build build --block $(BLOCKS)
endif

design-point:
	$(TCLSH) scripts/design_point.tcl scripts/design_point.in signoff/corners-full.toml signoff/corners-ci.toml

signoff: all
	signoff run signoff/primitives.toml
	signoff run signoff/channel.toml

# the views of the tables in SIZES; distclean removes every build
clean:
ifeq ($(BUILD),build)
	rm -rf $(addprefix build/,mag gds lef spice xschem ext bench primitives.log primitives.stamp sizes.list blocks.stamp $(addsuffix .log,$(BLOCKS)))
else
	rm -rf $(BUILD)
endif

distclean:
	rm -rf build
