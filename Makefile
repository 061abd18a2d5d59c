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

NETLIST := build/netlist/pixel_fe.spice
GDS := build/gds/pixel_fe.gds
SIZES := design/pixel_fe/sizes.toml

.PHONY: all netlist gds signoff check study scurve clean

all: netlist gds

netlist: $(NETLIST)

$(NETLIST): $(SIZES) design/pixel_fe/pixel_fe.spice.in src/cochargesizer/netlist.py
	$(PYTHON) -m cochargesizer.netlist --sizes $(SIZES) --out $@ \
		--prelayout $(dir $@)pixel_fe_prelayout.spice --params $(dir $@)pixel_fe_sizes.spice

gds: $(GDS)

$(GDS): $(SIZES) $(NETLIST) layout/pixel_fe.py
	mkdir -p $(dir $@)
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/pixel_fe.py \
		-rd sizes=$(SIZES) -rd netlist=$(NETLIST) -rd out=$@

signoff: netlist gds
	signoff run signoff/pixel_fe.toml

study:
	$(PYTHON) study/n2_stage.py

# the long S-curve on the extracted netlist of the last sign-off run, outside CI
TRIALS ?= 200
WORKERS ?= 2
CORNERS ?=
EXTRACTED := build/signoff/pixel_fe/netlists/pixel_fe.spice

scurve: netlist
	test -f $(EXTRACTED) || { echo "no $(EXTRACTED): run make signoff first"; exit 1; }
	$(PYTHON) -m cochargesizer.noise --every-corner --trials $(TRIALS) --workers $(WORKERS) \
		$(if $(CORNERS),--corners $(CORNERS)) --netlist $(EXTRACTED) --folder runs/scurve

check:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build runs
