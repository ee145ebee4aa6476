CELLS := amrel_core amrel_lo_buffer amrel_if_buffer amrel_bias
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlists layout picture conv iso-floor test signoff check crossings bleed-sweep clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so a netlist without its .ends is removed and fails the build
build/%.spice: design/%.sch design/%.sym
	@mkdir -p build "$$HOME/.xschem"
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.ends' $@ || { rm -f $@; echo "xschem gave no complete netlist for $*"; exit 1; }

layout: build/gds/amrel_core.gds

build/gds/amrel_core.gds: layout/amrel_core.py
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $<

# the committed picture of the layout
picture: build/gds/amrel_core.gds
	klayout -zz -r layout/picture.py

conv: netlists
	signoff sim signoff/amrel.toml conv --corner typical

# Isolation at typical with reltol 1e-5 and with the default, outside CI, to show how much
# of the figure is the transient's numerical floor. signoff takes no fewer than two samples,
# and sample 1 is the one compared.
iso-floor: netlists
	signoff sim bench/iso_floor.toml iso --corner typical --samples 2 -j 1 --out build/signoff/iso-floor-tight
	signoff sim signoff/amrel.toml iso --corner typical --samples 2 -j 1 --out build/signoff/iso-floor-default

test:
	$(PYTHON) -m pytest -q tests

# every configuration but the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

check: test signoff

# once by hand, not in CI: writes doc/crossings.md
crossings: netlists
	$(PYTHON) -m amrel.crossings

# once by hand, not in CI: writes doc/bleed_sweep.md from the extracted core
bleed-sweep: netlists layout
	$(PYTHON) -m amrel.bleed_sweep

clean:
	rm -rf build
