CELLS := amrel_core amrel_lo_buffer amrel_if_buffer amrel_bias amrel_lo_quadrature amrel_lo_limiter
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3

.PHONY: all netlists layout model picture conv step-study iso-floor twotone friis curves curves-plot iq-sweep bleed-sweep noref-ramp test signoff check crossings clean

all: netlists layout model

netlists: $(NETLISTS)

# xschem exits 0 on some failures, so a netlist without its .ends is removed and fails the build
build/%.spice: design/%.sch design/%.sym
	@mkdir -p build "$$HOME/.xschem"
	PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $(XSCHEMRC) \
		--tcl 'set undo_type memory; set top_is_subckt 1' -o build $<
	@grep -q '^\.ends' $@ || { rm -f $@; echo "xschem gave no complete netlist for $*"; exit 1; }

layout: build/gds/amrel_core.gds

model: build/model/amrel.osdi

build/model/amrel.osdi: model/amrel.va
	@mkdir -p build/model
	openvaf $< -o $@

# The kit's PCell library writes each preprocessed PCell module to a fixed name in the temporary
# folder and removes it once loaded, so two layout builds at once (the fault entries that patch the
# layout run side by side in their own copies) can remove each other's file and load no PCells.
# Each build therefore has a temporary folder of its own.
build/gds/amrel_core.gds: layout/amrel_core.py
	tmp=$$(mktemp -d) || exit 1; status=0; \
	TMPDIR=$$tmp KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r $< || status=$$?; \
	rm -rf "$$tmp"; exit $$status

# the committed picture of the layout
picture: build/gds/amrel_core.gds
	klayout -zz -r layout/picture.py

conv: netlists
	signoff sim signoff/amrel.toml conv --corner typical

# Each transient bench at three steps, each twice the one before, at its tightest condition,
# outside CI; writes doc/step_study.md. Five runs go at once, one thread each.
step-study: netlists layout model
	$(PYTHON) -m amrel.step_study

# Isolation at typical with reltol 1e-5 and with the default, outside CI, to show how much
# of the figure is the transient's numerical floor. signoff takes no fewer than two samples,
# and sample 1 is the one compared.
iso-floor: netlists
	signoff sim bench/iso_floor.toml iso --corner typical --samples 2 -j 1 --out build/signoff/iso-floor-tight
	signoff sim signoff/amrel.toml iso --corner typical --samples 2 -j 1 --out build/signoff/iso-floor-default

# Two-tone IIP3 of the transistors at typical, outside CI since it runs for over half an
# hour. The run's status is kept so that a failed run is still written up in doc/twotone.md.
TWOTONE_RUN := build/signoff/twotone

twotone: netlists layout
	signoff sim bench/twotone.toml twotone --corner typical -j 1 --out $(TWOTONE_RUN) \
		> build/twotone.log 2>&1; echo $$? > build/twotone.status
	$(PYTHON) -m amrel.twotone --run $(TWOTONE_RUN) --log build/twotone.log --status build/twotone.status

# The reference absent through a 500 ns supply ramp with the LO present, outside CI since it
# runs for about 50 minutes, to compare with the settled state that startup_noref starts from
noref-ramp: netlists layout
	signoff sim bench/startup_noref_ramp.toml startup_noref_ramp_lo --corner fast --at vdd=2.8 -j 1 \
		--out build/signoff/noref-ramp

# LNA gain for a 6 dB receiver, from the last sign-off record of the whole circuit
friis:
	$(PYTHON) -m amrel.friis --record build/signoff/amrel

# The datasheet's curves, outside CI: gain over RF frequency and input power at typical, and
# the conversion deck at each corner and temperature. The two signoff runs go one after the other so
# that no more than two simulations run at once. Each run's status is kept, and the plotting
# step fails on a failed run or a missing record.
CURVES_SWEEPS := build/signoff/curves-sweeps
CURVES_TEMPERATURE := build/signoff/curves-temperature

curves: netlists layout
	@mkdir -p build/signoff
	signoff sim bench/curves.toml frequency power --corner typical -j 2 --out $(CURVES_SWEEPS) \
		> $(CURVES_SWEEPS).log 2>&1; echo $$? > $(CURVES_SWEEPS).status
	signoff sim bench/curves.toml temperature --corner typical,slow,fast --at temp=-40,27,125 -j 2 \
		--out $(CURVES_TEMPERATURE) > $(CURVES_TEMPERATURE).log 2>&1; echo $$? > $(CURVES_TEMPERATURE).status
	$(PYTHON) -m amrel.curves --sweeps $(CURVES_SWEEPS) --temperature $(CURVES_TEMPERATURE)

# redraws doc/curves from the run folders that exist
curves-plot:
	$(PYTHON) -m amrel.curves --sweeps $(CURVES_SWEEPS) --temperature $(CURVES_TEMPERATURE)

# The quadrature pair's LO phase and amplitude at every corner, LO frequency and mismatch sample,
# outside CI. The rows without samples add a run without mismatch at each corner and frequency,
# so there are 81 runs. The run's status is kept so that a failed run is still written up.
IQ_SWEEP := build/signoff/iq-sweep

iq-sweep: netlists layout
	@mkdir -p $(dir $(IQ_SWEEP))
	signoff sim signoff/amrel_iq.toml iq_lo --corner typical,slow,fast --samples 8 \
		--at flo=56.9e9,59.9e9,63.9e9 -j 3 --out $(IQ_SWEEP) > $(IQ_SWEEP).log 2>&1; echo $$? > $(IQ_SWEEP).status
	$(PYTHON) -m amrel.iq_sweep --run $(IQ_SWEEP)

# The tests' output is kept in build/test.log, so that .ci/run can repeat their outcome at its end.
test:
	@mkdir -p build
	@status=0; $(PYTHON) -m pytest -q tests > build/test.log 2>&1 || status=$$?; \
	cat build/test.log; exit $$status

# every configuration but the locked limits that they include
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# The sign-off runs in two lanes side by side, 4 runs at once in each, so that no more than 8 run
# at once: the single mixer's configuration in one lane, and the quadrature pair's and then the
# drawn core's short one in the other. The single mixer's lane is the longer, since signoff runs
# its faults one after another once its rows are done (README, CI time).
# signoff has no limit across configurations and no option to order its runs: it starts them in
# the order of the rows of the configuration, the locked rows first. Every run keeps one thread.
# The reports are printed one after the other.
SIGNOFF_LANE_1 := signoff/amrel.toml
SIGNOFF_LANE_2 := signoff/amrel_iq.toml signoff/amrel_core.toml
SIGNOFF_CORES_A_LANE ?= 4

signoff: netlists layout model
	@unplaced="$(filter-out $(SIGNOFF_LANE_1) $(SIGNOFF_LANE_2),$(CONFIGS))"; \
	if [ -n "$$unplaced" ]; then echo "no sign-off lane in the Makefile for $$unplaced"; exit 1; fi; \
	status=0; pids=""; \
	for lane in "$(SIGNOFF_LANE_1)" "$(SIGNOFF_LANE_2)"; do \
		( lane_status=0; \
		  for config in $$lane; do \
			signoff run -j $(SIGNOFF_CORES_A_LANE) $$config > build/$$(basename $$config .toml).signoff.log 2>&1 \
				|| lane_status=1; \
		  done; exit $$lane_status ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).signoff.log; done; \
	exit $$status

# the tests run beside the sign-off, which prints its reports when it ends
check:
	@$(MAKE) --no-print-directory -j 2 test signoff

# once by hand, not in CI: writes doc/crossings.md
crossings: netlists
	$(PYTHON) -m amrel.crossings

# once by hand, not in CI: writes doc/bleed_sweep.md from the extracted core
bleed-sweep: netlists layout model
	$(PYTHON) -m amrel.bleed_sweep

clean:
	rm -rf build
