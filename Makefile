# ------------------------------------------------------------------------------
# Makefile: MOOBIA benches, tests and tables
# ------------------------------------------------------------------------------

CONFIG  := signoff/moobia.toml
CONFIGS := signoff/moobia.toml signoff/ota.toml signoff/crossings.toml
CORNER  := tt

PDK_ROOT ?= /opt/pdk
KIT_LVS  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: all function sim test print-configs gmid pins plots layout model lvs-kit kit-rules coupling layout-picture clean

all: function

# Runs of their own keep build/signoff/moobia for the sign-off run's records.
function: layout model
	signoff sim $(CONFIG) function --corner $(CORNER) --out build/function/$(CORNER)

# one bench at one corner: make sim BENCH=ac CORNER=ff_hot
ifneq ($(filter sim,$(MAKECMDGOALS)),)
ifeq ($(BENCH),)
$(error make sim needs a bench, such as make sim BENCH=ac CORNER=ff_hot)
endif
endif

sim: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)_$(CORNER)

test: layout model kit-rules coupling
	python3 -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

print-configs:
	@echo $(CONFIGS)

gmid:
	python3 tools/gmid.py

pins:
	python3 tools/pins.py

# Datasheet curves: nominal ac and noise runs at each corner under
# build/plots, and the THD search and ECG records of the last signoff run of
# moobia.toml.
plots: layout model
	for corner in tt ss_cold ss_hot ff_hot; do \
	    signoff sim $(CONFIG) ac --corner $$corner --samples 0 --out build/plots/ac_$$corner || exit 1; \
	    signoff sim $(CONFIG) noise --corner $$corner --out build/plots/noise_$$corner || exit 1; \
	done
	python3 tools/plots.py --runs build/plots --signoff build/signoff/moobia --out doc

# ------------------------------------------------------------------------------
# Behavioural model
# ------------------------------------------------------------------------------

model: build/model/moobia.osdi

build/model/moobia.osdi: model/moobia.va
	mkdir -p build/model
	openvaf $< -o $@

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

layout:
	python3 layout/ota.py

# LU.b and wide-line spacing of the drawn OTA
kit-rules: layout
	python3 tools/kit_rules.py build/layout/ota.gds

# The kit deck reads CDL, so the schematic's x devices become M and C lines.
# It exits 0 on a mismatch too, so its log is searched.
lvs-kit: layout
	rm -rf build/layout/lvs
	mkdir -p build/layout/lvs
	sed -E -e 's/[[:space:]]*\$$.*//' -e 's/^x(.* sg13_)/M\1/' -e 's/^x(.* cap_cmim)/C\1/' \
	    ip/ota.spice > build/layout/lvs/ota.cdl
	python3 $(KIT_LVS) --layout=build/layout/ota.gds --netlist=build/layout/lvs/ota.cdl \
	    --topcell=ota --run_dir=build/layout/lvs
	grep -q "Netlists match" build/layout/lvs/ota.log

# extracted capacitance across the feedback capacitor, at most 5 fF
coupling: layout
	signoff extract signoff/ota.toml ota
	python3 tools/coupling.py build/extracted/ota.spice out inn --max-ff 5

layout-picture: layout
	python3 layout/picture.py

clean:
	rm -rf build
