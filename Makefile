BUILD := build
export PATH := $(CURDIR)/$(BUILD)/venv/bin:$(PATH)
PYTHON ?= python3

.PHONY: all tables loop rtl test signoff check clean

all: tables rtl

tables: $(BUILD)/sizing/tables.done

$(BUILD)/sizing/tables.done: sizing/gmid.py signoff/bidlo.limits.toml
	$(PYTHON) sizing/gmid.py --out $(BUILD)/sizing
	touch $@

loop: tables
	$(PYTHON) sizing/loop.py

rtl: $(BUILD)/rtl/ldo_test_logic.vvp

$(BUILD)/rtl/ldo_test_logic.vvp: $(wildcard rtl/*.sv)
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -s ldo_test_logic -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/bidlo.toml

check: test
	signoff run signoff/bidlo.toml; status=$$?; echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf $(BUILD)
