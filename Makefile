# Furrow-Spread build, benches and sign-off

SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/furrow.toml
CORNER ?= tt
BUILD := build

RTL := rtl/mash11.sv rtl/divider_control.sv

.PHONY: all rtl rtl-synth unit logic signoff test lock loop-time loop-full plots clean cosim_check \
	vco reg loop power pfd cp bias lpf clkbuf divider prescaler

all: rtl

# logic for the transistor decks
rtl: $(BUILD)/rtl/loop_logic.vvp $(BUILD)/rtl/loop_model_logic.vvp $(BUILD)/rtl/tb_mash.vvp

$(BUILD)/rtl/loop_model_logic.vvp: model/loop_model_logic.v model/divider_model.v benches/loop_logic.v $(RTL) | $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/loop_logic.vvp: benches/loop_logic.v $(RTL) | $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl/tb_mash.vvp: benches/tb_mash.sv $(RTL) | $(BUILD)/rtl
	iverilog -g2012 -o $@ $^

$(BUILD)/rtl:
	mkdir -p $@

# tests
unit:
	$(PYTHON) -m pytest -q tests

logic: $(BUILD)/rtl/tb_mash.vvp
	vvp -n $<

signoff: rtl
	signoff run $(CONFIG)

test: rtl rtl-synth unit logic signoff

# one bench at one corner while working: make vco CORNER=ss_hot
vco reg loop power pfd cp bias lpf clkbuf divider prescaler cosim_check: rtl
	LOOP_ALL_CORNERS=1 signoff sim $(CONFIG) $@ --corner $(CORNER)

# the typical-corner lock on transistors
lock: rtl
	signoff sim $(CONFIG) loop --corner tt

# 100 ns of the whole transistor deck, for its CPU time
loop-time: rtl
	LOOP_STOP_NS=100 signoff sim benches/loop_full.toml loop-full --corner $(CORNER)

# the whole transistor loop through settle and step: hours a corner, recorded by hand
loop-full: rtl
	signoff sim benches/loop_full.toml loop-full --corner $(CORNER)

plots:
	$(PYTHON) model/plots.py

clean:
	rm -rf $(BUILD)

rtl-synth:
	yosys -q -p 'read_slang $(RTL); synth -top divider_control; check -assert'
