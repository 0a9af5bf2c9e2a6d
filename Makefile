BUILD := build
export PATH := $(CURDIR)/$(BUILD)/venv/bin:$(PATH)
PYTHON ?= python3

.PHONY: all tables loop rtl logic flow layout layout-png test signoff check clean review smallstep sinkstep mismatch crossings schematic noise datasheet stability-mismatch model-records open-bias short-output latch bias-loop


all: tables rtl layout

tables: $(BUILD)/sizing/tables.done

$(BUILD)/sizing/tables.done: sizing/gmid.py signoff/bidlo.limits.toml ip/ldo_core.spice
	$(PYTHON) sizing/gmid.py --out $(BUILD)/sizing
	touch $@

loop: tables
	$(PYTHON) sizing/loop.py

rtl: $(BUILD)/rtl/ldo_test_logic.vvp

$(BUILD)/rtl/ldo_test_logic.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s ldo_test_logic -o $@ $^

# the logic's testbench and reset test, as the sign-off's logic bench runs them
logic:
	$(PYTHON) tb/run.py $(BUILD)/logic

# the logic through the stock OpenROAD flow, as the sign-off's flow bench runs it
flow:
	$(PYTHON) flow/run.py --work $(BUILD)/flow

# the drawn core; the picture in doc/ is drawn by KLayout's own Python
layout: $(BUILD)/layout/ldo_core.gds

$(BUILD)/layout/ldo_core.gds: layout/ldo_core.py
	mkdir -p $(dir $@)
	$(PYTHON) layout/ldo_core.py $@

layout-png: layout
	$(PYTHON_EXE) layout/render.py $(BUILD)/layout/ldo_core.gds doc/layout_core.png 800

test: all loop
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/bidlo.toml

check: test
	status=0; \
	signoff run signoff/ldo_core.toml || status=1; \
	signoff run signoff/bidlo.toml || status=1; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)

# design review runs, once, outside the sign-off
REVIEW := signoff sim review/bidlo_review.toml -j 4

review: all
	mkdir -p $(BUILD)/review
	sed '/^xcc2 /d' ip/ldo_core.spice > $(BUILD)/review/ldo_core_without_cc2.spice
	printf '.subckt ldo_soft_start vin vss vref vref_int pref\nrshort vref vref_int sky130_fd_pr__res_generic_m1 w=1 l=1\n.ends ldo_soft_start\n' \
		> $(BUILD)/review/ldo_soft_start_shorted.spice
	$(REVIEW) ladder_ac --corner tt,ss_cold,ff_hot --out $(BUILD)/review/ladder
	$(PYTHON) sizing/loop.py | tail -3
	$(REVIEW) stability --corner tt --at iload=4e-3 --at observe=0 --out $(BUILD)/review/with_cc2
	$(REVIEW) stability --corner tt --at iload=4e-3 --at observe=0 --out $(BUILD)/review/without_cc2 \
		-D core=$(BUILD)/review/ldo_core_without_cc2.spice
	$(REVIEW) startup --corner tt,ss_cold,ff_hot --out $(BUILD)/review/soft_start
	# the operating check refuses this run (the fold node rises 8 mV past vin + 0.1 V at vin = 0),
	# so its failure is shown and ignored; the data files stay in its run folders
	-$(REVIEW) startup --corner tt,ss_cold,ff_hot --out $(BUILD)/review/soft_start_shorted \
		-D soft_start=$(BUILD)/review/ldo_soft_start_shorted.spice

# ring of the fast loop after a 5% load step, once, outside the sign-off
SMALLSTEP := $(BUILD)/review/smallstep

smallstep: all
	signoff sim review/bidlo_review.toml smallstep --corner tt --at iload=1e-4,1e-3,4e-3 -j 2 --out $(SMALLSTEP)
	$(PYTHON) -m measure.plots $(SMALLSTEP)/spec/smallstep/tt_iload_0.004 doc/ring_4ma.png

# the load step with the test sink as the load, against the bench's own source, once, outside the sign-off
SINKSTEP := $(BUILD)/review/sinkstep

sinkstep: all
	signoff sim review/bidlo_review.toml loadstep_sink --corner tt,ss_cold,ff_hot --at sink=0,1 -j 2 --out $(SINKSTEP)

# mismatch spread of the output and of the amplifier's input error, once, outside the sign-off
# A sim that stops is passed over here, and the summary then fails on every sample without a figure.
MISMATCH ?= $(BUILD)/review/mismatch

mismatch: all
	-signoff sim signoff/bidlo.toml regulation --samples 200 -j 2 --corner tt,ss_cold,ff_hot --at vdd=1.5,1.95 \
		--out $(MISMATCH)/regulation
	-signoff sim review/bidlo_review.toml offset --samples 30 -j 2 --corner tt,ss_cold,ff_hot --out $(MISMATCH)/offset
	status=0; \
	$(PYTHON) -m measure.spread regulation vout_min_v,vout_max_v $(MISMATCH)/regulation || status=1; \
	$(PYTHON) -m measure.spread offset offset_noload_mv,offset_4ma_mv $(MISMATCH)/offset || status=1; \
	exit $$status

# each block's shortest bench at the crossings of supply, temperature and process, once, outside the sign-off
# Regulation and startup run at the crossing's own supply, because their rows would sweep all three.
CROSSINGS ?= $(BUILD)/review/crossings
CROSSING_SUPPLIES := ss_cold_1v95=1.95 ff_hot_1v5=1.5 ss_cold_rc_low=1.5 ff_hot_rc_high=1.95 sf=1.8 fs=1.8
CROSSING_BENCHES := regulation,startup,stability,testsink,observe,quiescent,loadstep

crossings: all
	-for pair in $(CROSSING_SUPPLIES); do \
		corner=$${pair%%=*}; vdd=$${pair##*=}; \
		for bench in regulation startup; do \
			signoff sim review/crossings.toml $$bench --corner $$corner --at vdd=$$vdd -j 2 \
				--out $(CROSSINGS)/$$corner/$$bench; \
		done; \
		for bench in stability testsink observe quiescent loadstep; do \
			signoff sim review/crossings.toml $$bench --corner $$corner -j 2 --out $(CROSSINGS)/$$corner/$$bench; \
		done; \
	done
	$(PYTHON) -m measure.crossings $(CROSSINGS) $(CROSSING_BENCHES) $(CROSSING_SUPPLIES)

# every bench of the sign-off on the schematic core, beside CI's runs on the extracted one, once, outside the sign-off
SCHEMATIC := $(BUILD)/review/schematic
BENCHES := regulation quiescent stability loadstep psrr line modes startup testsink observe system

schematic: all
	mkdir -p $(SCHEMATIC)
	status=0; \
	for bench in $(BENCHES); do \
		signoff sim signoff/bidlo.toml $$bench --schematic --corner tt,ss_cold,ff_hot -j 4 --out $(SCHEMATIC)/$$bench \
			> $(SCHEMATIC)/$$bench.log 2>&1 || status=1; \
		grep '^row' $(SCHEMATIC)/$$bench.log; \
	done; exit $$status

# output noise at tt on the macro as signed off, once, outside the sign-off
NOISE := $(BUILD)/review/noise

noise: all
	signoff sim review/datasheet.toml noise --corner tt --at iload=0,1e-3,4e-3 -j 3 --out $(NOISE)

# the datasheet's generated tables (doc/figures/) and curves (doc/*.png), from the runs of make check, make noise and make model-records
datasheet:
	$(PYTHON) -m measure.datasheet $(BUILD) doc

# phase margin under mismatch where the replica sets the tail (ff_hot, no load and 10 uA), once, outside the sign-off
stability-mismatch: all
	signoff sim signoff/bidlo.toml stability --samples 30 --corner ff_hot --at iload=0,1e-5 --at observe=0,1 -j 4 \
		--out $(BUILD)/review/stability_mismatch

# The review configuration lists the core's schematic only, so these runs take the netlist
# that signoff extracts from the drawn core in its place; the sign-off simulates the same one.
EXTRACTED_CORE := $(BUILD)/extracted/ldo_core.spice

$(EXTRACTED_CORE): $(BUILD)/layout/ldo_core.gds
	signoff extract signoff/bidlo.toml ldo_core

# dropout at 4 mA and back at no load, then a 2 ns release of 4 mA, at every corner under mismatch, once, outside the sign-off
# A sim that stops is passed over here, and the summary then fails on every sample without a figure.
LATCH := $(BUILD)/review/latch

latch: all $(EXTRACTED_CORE)
	-signoff sim review/bidlo_review.toml dropout --samples 30 -j 2 --corner tt,ss_cold,ff_hot -D core=$(EXTRACTED_CORE) \
		--out $(LATCH)
	$(PYTHON) -m measure.spread dropout \
		iq_before_ua,iq_dropout_shift_pct,iq_release_shift_pct,vout_dropout_shift_mv,vout_release_shift_mv,release_low_v,release_dip_mv \
		$(LATCH)

# the replica bias loop broken at irep with the outer loop open, and the fb break's starts near -180 degrees,
# at no load and 10 uA under mismatch, once, outside the sign-off
BIAS_LOOP := $(BUILD)/review/bias_loop

bias-loop: all $(EXTRACTED_CORE)
	-signoff sim review/bidlo_review.toml bias_loop --samples 30 -j 2 --corner tt,ss_cold,ff_hot --at iload=0,1e-5 \
		-D core=$(EXTRACTED_CORE) --out $(BIAS_LOOP)/irep
	-signoff sim signoff/bidlo.toml stability --samples 30 -j 2 --corner tt,ss_cold,ff_hot --at iload=0,1e-5 \
		--at observe=0 --at boost_off=0 --out $(BIAS_LOOP)/fb
	status=0; \
	$(PYTHON) -m measure.spread bias_loop bias_gain,bias_regenerative $(BIAS_LOOP)/irep || status=1; \
	$(PYTHON) -m measure.start fb $(BIAS_LOOP)/fb || status=1; \
	exit $$status

# the Verilog-A model's records, once, outside the sign-off: undershoot against edge time and step
# size, and the output under supply ripple, from the parameters that the model bench fits at each corner
MODEL_RECORDS := $(BUILD)/model_records

model-records: all
	signoff sim signoff/bidlo.toml model --corner tt,ss_cold,ff_hot -j 2 --out $(MODEL_RECORDS)/fit
	$(PYTHON) -m model.records $(MODEL_RECORDS)/fit $(MODEL_RECORDS)

# power-up with the ibias source at 0 A, then 10 uA and the 10 uA to 4 mA step, once, outside the sign-off
# Each corner gets its own time to come up on the replica loop alone, which is longest at ss_cold.
OPEN_BIAS := $(BUILD)/review/open_bias
OPEN_BIAS_HOLDS := ff_hot=0.3e-3 tt=1.5e-3 ss_cold=4e-3

open-bias: all $(EXTRACTED_CORE)
	status=0; \
	for pair in $(OPEN_BIAS_HOLDS); do \
		corner=$${pair%%=*}; hold=$${pair##*=}; \
		signoff sim review/bidlo_review.toml open_bias --corner $$corner --at bias=0 --at hold=$$hold --at step=20e-9 \
			-D core=$(EXTRACTED_CORE) --out $(OPEN_BIAS)/$$corner || status=1; \
	done; exit $$status

# load sweep past regulation and vout shorted to vss through 1 Ohm, once, outside the sign-off
short-output: all $(EXTRACTED_CORE)
	signoff sim review/bidlo_review.toml overload short --corner tt,ss_cold,ff_hot -j 2 -D core=$(EXTRACTED_CORE) \
		--out $(BUILD)/review/short
