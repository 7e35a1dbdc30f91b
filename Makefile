# PYTHON
# The project's packages go into a virtual environment of the build, because a Debian python3
# refuses a system-wide pip install. Its bin leads PATH, so the benches' python3 is this one.
VENV := $(CURDIR)/build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(VENV)/bin:$(PATH)
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/luar_quad.toml
CELLS := lq_pair lq_tails lq_couple lq_bank lq_trim lq_bias lq_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
DRAWN := lq_pair lq_tails lq_couple lq_bank lq_trim
LAYOUTS := $(DRAWN:%=build/layout/%.gds)
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layouts layout_png deps test qvco trim untrimmed contributions crossings near_in_phase coupling_off no_decap bank_cv \
	tune_curve trim_curve pushing untrimmed_spread band_quadrature swing_ceiling model_records noise_record datasheet_plots cs_node clean

# NETLISTS
netlists: $(NETLISTS)

# xschem exits 0 without writing anything where HOME has no .xschem folder
$(HOME)/.xschem:
	mkdir -p $@

build/xschem/%.spice: xschem/%.sch | $(HOME)/.xschem
	mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	test -s $@

# LAYOUTS
# Each script draws its cell in build/layout and writes CELL.mag and CELL.gds there. An old
# CELL.mag is removed first, because the script's load would read it back and draw over it.
layouts: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	rm -f build/layout/$*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	test -s $@

# EXTRACTED CELLS
# The netlists that every bench of the macro simulates for the drawn cells.
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice
	signoff extract signoff/$*.toml
	test -s $@

# MERGED FINGERS
# The whole-circuit benches simulate these: Magic's extraction with parallel fingers merged.
MERGED := $(DRAWN:%=build/merged/%.spice)
build/merged/%.spice: build/extracted/%.spice luar_quad/merge.py | $(PYTHON)
	$(PYTHON) -m luar_quad.merge $< $@

# DEVICE STRESS CARDS
# The benches instantiate the macro with exactly this line. The drawn cells' devices come from
# their merged extraction, so the cards watch every node that a simulated device touches.
DUT := xdut vdd vss en iref tune b2 b1 b0 t3 t2 t1 t0 out_ip out_in out_qp out_qn luar_quad
STRESS := build/stress/luar_quad.save build/stress/luar_quad.ctl
SIMULATED := $(MERGED) $(filter-out $(DRAWN:%=build/xschem/%.spice),$(NETLISTS))
$(STRESS) &: $(SIMULATED) spice/luar_quad.spice spice/lq_inductor.spice spice/lq_cs_inductor.spice luar_quad/netlist.py | $(PYTHON)
	$(PYTHON) -m luar_quad.netlist "$(DUT)" spice/luar_quad.spice spice/lq_inductor.spice spice/lq_cs_inductor.spice $(SIMULATED) \
		--saves build/stress/luar_quad.save --control build/stress/luar_quad.ctl

# VERILOG-A MODEL
MODEL := build/model/luar_quad.osdi
$(MODEL): model/luar_quad.va
	mkdir -p build/model
	openvaf $< -o $@

all: deps netlists $(STRESS) $(MODEL)

# PYTHON PACKAGES
$(PYTHON):
	python3 -m venv $(VENV)

deps: | $(PYTHON)
	$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install -q pytest numpy

# MAIN JOB AND TESTS
qvco: deps all
	signoff sim $(CONFIG) qvco --corner tt

# STORED TRIM CODES
# The search runs inside the trimmed bench, so it sees the netlist, stimulus and seeds of the check.
trim: all
	rm -rf build/trim
	# The search prints no imbalance or sequence, so signoff sim reports those rows unmeasured and
	# exits 1; the merge below fails unless every seed stored its result.
	-signoff sim $(CONFIG) trimmed -D trimmed_mode=search -j 8 --out build/trim/signoff
	$(PYTHON) -m luar_quad.run merge --seeds 10

# UNTRIMMED SPREAD
# Seeds 1 to 10 at band code 4 and trim code 8, one trimmed-bench run at each tune.
untrimmed: all
	rm -rf build/untrimmed
	signoff sim $(CONFIG) trimmed -D trimmed_mode=untrimmed -j 8 --out build/untrimmed
	$(PYTHON) -m luar_quad.run untrimmed-summary build/untrimmed

# MISMATCH CONTRIBUTIONS
# One-sigma offset runs at tt, each in a scratch copy under build/sensitivity.
contributions: all
	$(PYTHON) -m luar_quad.sensitivity -j 4

# CORNER CROSSINGS
crossings: all
	signoff sim records/crossings.toml qvco buffer_loop buffer_start -j 4 --out build/crossings

# NEAR-IN-PHASE START
# The Q tank takes the I tank's start-up noise 11.4 fs later, 0.01 degree at 2.44 GHz, so the
# cores start 0.01 degree from in phase; qvco at ss_hot.
near_in_phase: all
	signoff sim $(CONFIG) qvco --corner ss_hot --at noise_pair=1 --at noise_delay=11.4f --out build/near_in_phase

# RECORDED RUN WITH THE COUPLING PAIR OFF
# A copy of the macro with the coupling tails' gate (bias_c) and the coupling gates' bias
# resistors tied to vss, so the pair conducts nothing and only the stray paths between the
# cores remain; run at tt from the qvco deck with seed 1.
OFF := build/coupling_off
coupling_off: all
	rm -rf $(OFF) && mkdir -p $(OFF)/spice $(OFF)/benches $(OFF)/build
	sed '/^xcouple /s/ bias_c / vss /' spice/luar_quad.spice > $(OFF)/spice/luar_quad.spice
	grep -q '^xcouple cs_i cs_q vss ' $(OFF)/spice/luar_quad.spice
	cp spice/lq_inductor.spice spice/lq_cs_inductor.spice $(OFF)/spice/
	cp -r build/xschem $(OFF)/build/
	sed -i 's/^\(XR[12] gate_[iq]\) gate_bias /\1 vss /' $(OFF)/build/xschem/lq_couple.spice
	test $$(grep -c '^XR[12] gate_[iq] vss ' $(OFF)/build/xschem/lq_couple.spice) -eq 2
	ln -s $(CURDIR)/build/stress $(OFF)/build/
	sed '1a .option seed=1\n.temp 27' benches/qvco.sp > $(OFF)/benches/qvco.sp
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > $(OFF)/benches/.spiceinit
	cd $(OFF)/benches && SPICE_USERINIT_DIR=$$PWD ngspice -b qvco.sp > qvco.log 2>&1
	$(PYTHON) -m luar_quad.measure trace $(OFF)/benches/qvco.dat --enable-ns 5.05

# RECORDED RUN WITHOUT SUPPLY DECOUPLING
# A copy of the macro without its ten decoupling MIMs, run from the qvco deck and its supply
# network at tt and ff_cold on the extracted core.
NODECAP := build/no_decap
no_decap: deps all
	rm -rf $(NODECAP) && mkdir -p $(NODECAP)/spice $(NODECAP)/benches $(NODECAP)/build
	sed '/^xdecap[0-9]/d' spice/luar_quad.spice > $(NODECAP)/spice/luar_quad.spice
	test $$(grep -c '^xdecap' spice/luar_quad.spice) -eq 10
	! grep -q '^xdecap' $(NODECAP)/spice/luar_quad.spice
	cp spice/lq_inductor.spice spice/lq_cs_inductor.spice $(NODECAP)/spice/
	cp benches/qvco.sp $(NODECAP)/benches/
	ln -s $(CURDIR)/build/stress $(CURDIR)/build/xschem $(NODECAP)/build/
	-signoff sim records/no_decap.toml qvco -j 2 --out $(NODECAP)/signoff

# BANK CHARACTERISATION
# Large-signal capacitance and Q of one lq_bank and one lq_trim at tt, printed to the terminal.
bank_cv: all
	mkdir -p build/bank_cv
	printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n' > build/bank_cv/.spiceinit
	cd benches && SPICE_USERINIT_DIR=$(CURDIR)/build/bank_cv ngspice -b bank_cv.sp 2>&1 | grep '^[a-z_0-9]* = '

# DATASHEET RECORDS
# Typical-corner runs of records/datasheet.toml, each run in its own folder under
# build/records/NAME, gathered into build/records/NAME/summary.json. signoff sim exits 1 when a
# run fails, so the summary still runs and lists each failure with its reason.
RECORDS := tune_curve trim_curve pushing untrimmed_spread
JOBS ?= 5
$(RECORDS): deps all
	-signoff sim records/datasheet.toml $@ -j $(JOBS) --out build/records/$@
	$(PYTHON) -m luar_quad.records summary $@ build/records/$@

# QUADRATURE OVER BAND AND TUNE
# Every band code at every tune level at the four corners of records/band_quadrature.toml, one
# run per point, gathered into build/records/band_quadrature/summary.json and written out as the
# committed doc/band_quadrature.rst. The table is written even where a point failed, and the
# target then fails where a point left no result.
BAND_QUADRATURE := build/records/band_quadrature
band_quadrature: deps all
	-signoff sim records/band_quadrature.toml band_quadrature -j $(JOBS) --out $(BAND_QUADRATURE)
	status=0; $(PYTHON) -m luar_quad.records summary band_quadrature $(BAND_QUADRATURE) || status=$$?; \
	$(PYTHON) -m luar_quad.records document $(BAND_QUADRATURE)/summary.json doc/band_quadrature.rst && exit $$status

# SWING CEILING
# Pull-in and swing at band code 0 and 1.6 V with the tails at 0.5 to 2 times their current,
# at the four corners, into build/records/swing_ceiling/summary.json.
swing_ceiling: deps all
	-signoff sim records/swing_ceiling.toml swing_ceiling -j $(JOBS) --out build/records/swing_ceiling
	$(PYTHON) -m luar_quad.records summary swing_ceiling build/records/swing_ceiling

# MODEL RECORDS
# The model's sweeps at tt for the datasheet: frequency against tune for every band code, e
# against trim code, and e against a Q tank mismatch before and after the model's own trim.
model_records: all
	rm -rf build/records/model_run build/records/model
	signoff sim records/model.toml model_records --corner tt --out build/records/model_run
	mkdir -p build/records/model
	cp build/records/model_run/spec/model_records/tt/model.json build/records/model/summary.json

# PHASE-NOISE RECORD
# The noise bench at tt, whose noise.json holds the Leeson terms that the datasheet plot draws.
noise_record: all
	rm -rf build/records/noise_run build/records/noise
	signoff sim $(CONFIG) noise --corner tt --out build/records/noise_run
	mkdir -p build/records/noise
	cp build/records/noise_run/spec/noise/tt/noise.json build/records/noise/summary.json

# COMMON-SOURCE NODE RECORD
# The driven-pair runs and the cs_i admittance runs of the extracted core at tt, one ngspice
# run at a time, each in its own folder under build/records/cs_node.
cs_node: deps all
	rm -rf build/records/cs_node
	$(PYTHON) -m luar_quad.csnode record build/records/cs_node

# DATASHEET PLOTS
# doc/curve_*.png from the summaries of the record targets above, which must have run first
datasheet_plots: deps
	$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib
	$(PYTHON) doc/plots.py

# LAYOUT PLOTS
# doc/layout_CELL.png for each drawn cell, from its built GDS
PYTHON_EXE ?= /opt/eda/bin/python
layout_png: layouts
	$(PYTHON_EXE) doc/layout_png.py $(DRAWN)

test: deps all
	$(PYTHON) -m pytest -q tests
	for cell in $(DRAWN); do signoff run signoff/$$cell.toml || exit 1; done
	signoff run $(CONFIG)

clean:
	rm -rf build spec
