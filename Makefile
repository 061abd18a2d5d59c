PYTHON ?= python3
KLAYOUT ?= klayout
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export PYTHONPATH := $(CURDIR)/src

NETLIST := build/netlist/pixel_fe.spice
GDS := build/gds/pixel_fe.gds
SIZES := design/pixel_fe/sizes.toml

.PHONY: all netlist gds signoff check study scurve clean

all: netlist gds

netlist: $(NETLIST)

$(NETLIST): $(SIZES) design/pixel_fe/pixel_fe.spice.in src/cochargesizer/netlist.py
	$(PYTHON) -m cochargesizer.netlist --sizes $(SIZES) --out $@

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
