PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
# the one kit of this project; an unset or empty PDK means it, any other is refused by name
PDK ?= ihp-sg13g2
ifeq ($(strip $(PDK)),)
override PDK := ihp-sg13g2
endif
ifneq ($(PDK),ihp-sg13g2)
$(error PDK=$(PDK) is a kit this project does not know: it builds only on ihp-sg13g2; set PDK=ihp-sg13g2)
endif
export PDK
export PYTHONPATH := $(CURDIR)/src

# every block has its sources in blocks/NAME, its outputs in build/NAME and its sign-off in signoff/NAME.toml
BLOCKS := pixel_fe

.PHONY: all netlist gds signoff check study estimators size scurve mc clean

all: netlist gds

netlist: $(foreach block,$(BLOCKS),build/$(block)/$(block).spice)

gds: $(foreach block,$(BLOCKS),build/$(block)/$(block).gds)

define block_rules
build/$(1)/$(1).spice: blocks/$(1)/sizes.toml blocks/$(1)/$(1).spice.in src/cochargesizer/netlist.py
	$$(PYTHON) -m cochargesizer netlist --block blocks/$(1)

build/$(1)/$(1).gds: blocks/$(1)/sizes.toml build/$(1)/$(1).spice blocks/$(1)/layout.py
	$$(PYTHON) -m cochargesizer layout --block blocks/$(1) --klayout $$(KLAYOUT)
endef
$(foreach block,$(BLOCKS),$(eval $(call block_rules,$(block))))

signoff: netlist gds
	$(foreach block,$(BLOCKS),signoff run signoff/$(block).toml &&) true

study:
	$(PYTHON) -m cochargesizer study
	$(PYTHON) study/threshold_range.py --workers $(WORKERS)

# the optimiser's estimators against their full benches at tt, on the committed sizes
estimators: netlist
	$(PYTHON) study/estimators.py --workers $(WORKERS)

# a sizing study of the front-end on the SQLite study under runs/, resumed where it stopped
SIZE_TRIALS ?= 12
size: netlist
	$(PYTHON) -m cochargesizer size pixel_fe --trials $(SIZE_TRIALS)

# the long S-curve on the extracted netlist of the last sign-off run, outside CI
TRIALS ?= 200
WORKERS ?= 2
CORNERS ?=
EXTRACTED := build/signoff/pixel_fe/netlists/pixel_fe.spice

scurve: netlist
	test -f $(EXTRACTED) || { echo "no $(EXTRACTED): run make signoff first"; exit 1; }
	$(PYTHON) -m cochargesizer scurve --every-corner --trials $(TRIALS) --workers $(WORKERS) \
		$(if $(CORNERS),--corners $(CORNERS)) --netlist $(EXTRACTED) --folder runs/scurve

# the threshold bench over mismatch samples at one corner, on the pre-layout netlist or on NETLIST
SAMPLES ?= 400
CORNER ?= tt
NETLIST ?=
mc: netlist
	$(PYTHON) -m cochargesizer mc --samples $(SAMPLES) --corner $(or $(CORNER),tt) --workers $(WORKERS) \
		$(if $(NETLIST),--netlist $(NETLIST))

# the tests spread over the cores that this process may use, with pytest-xdist; the static noise test's transient
# takes about 10 minutes of one core, so it is collected first and does not start last
TEST_WORKERS ?= $(shell nproc)
check:
	$(PYTHON) -m pytest -q -n $(TEST_WORKERS) tests/test_static_noise.py tests

clean:
	rm -rf build runs
