# ============================================================================
# Makefile : TISRA-LOCK build, benches and tests
# ============================================================================
SHELL   := /bin/bash
ROOT    := $(CURDIR)
BUILD   := build
CONFIG  := signoff/tisra_lock.toml
RTL     := rtl/tisra_clock_gate.sv rtl/tisra_pfd.sv rtl/tisra_loop_filter.sv \
           rtl/tisra_sequencer.sv rtl/tisra_decoder.sv rtl/tisra_logic.sv
PYTHON  ?= python3

.PHONY: all rtl netlists lock test clean

all: rtl netlists synth layout extracted

# ----------------------------------------------------------------------------
# Logic for the co-simulated benches
# ----------------------------------------------------------------------------
rtl: $(BUILD)/rtl/tisra_cosim.vvp $(BUILD)/rtl/dco_sweep.vvp

$(BUILD)/rtl/tisra_cosim.vvp: $(RTL) tb/tisra_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s tisra_cosim -o $@ $^

$(BUILD)/rtl/dco_sweep.vvp: tb/dco_sweep.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -Wno-timescale -s dco_sweep -o $@ $^

# ----------------------------------------------------------------------------
# Generated netlists
# ----------------------------------------------------------------------------
netlists: spice/tisra_lock.sp

spice/tisra_lock.sp: spice/gen_tisra_lock.py
	$(PYTHON) $< > $@

# ----------------------------------------------------------------------------
# Lock bench at tt, and the project's tests
# ----------------------------------------------------------------------------
lock: all
	signoff sim $(CONFIG) lock --corner tt --samples 0

test: all
	$(PYTHON) -m unittest discover -s tests -v

clean:
	rm -rf $(BUILD)

# ----------------------------------------------------------------------------
# Synthesised logic
# ----------------------------------------------------------------------------
STDCELL_SPICE := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.PHONY: synth

synth: $(BUILD)/synth/tisra_logic_gates.sp

$(BUILD)/synth/tisra_logic_gates.json: $(RTL) flow/synth.tcl
	@mkdir -p $(@D)
	SYNTH_OUT=$(@D) $(if $(OFFSET),OFFSET=$(OFFSET)) yosys -q -l $(@D)/synth.log -c flow/synth.tcl

$(BUILD)/synth/tisra_logic_gates.sp: $(BUILD)/synth/tisra_logic_gates.json flow/netlist_to_spice.py
	$(PYTHON) flow/netlist_to_spice.py $< $(STDCELL_SPICE) tisra_logic tisra_logic_gates > $@

# ----------------------------------------------------------------------------
# Kit rules on the drawn core
# ----------------------------------------------------------------------------
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: kit_rules

kit_rules:
	$(KLAYOUT_PYTHON) layout/kit_rules.py $(BUILD)/gds/tisra_matched.gds tisra_matched

# ----------------------------------------------------------------------------
# Drawn core layout
# ----------------------------------------------------------------------------
.PHONY: layout

layout: $(BUILD)/gds/tisra_matched.gds

$(BUILD)/gds/tisra_matched.gds: layout/tisra_matched.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) $< $@

# ----------------------------------------------------------------------------
# Block benches at the crossings of the ranges, outside CI
# ----------------------------------------------------------------------------
.PHONY: crossings

crossings: all
	$(PYTHON) bench/crossings.py $(BUILD)/crossings

# ----------------------------------------------------------------------------
# Extracted core with grounded wiring capacitors, for the long transients
# ----------------------------------------------------------------------------
.PHONY: extracted

extracted: $(BUILD)/extracted/tisra_matched_lumped.spice

$(BUILD)/extracted/tisra_matched.spice: $(BUILD)/gds/tisra_matched.gds layout/extract.toml $(wildcard spice/tisra_*.sp)
	signoff extract layout/extract.toml tisra_matched

$(BUILD)/extracted/tisra_matched_lumped.spice: $(BUILD)/extracted/tisra_matched.spice layout/lump_caps.py
	$(PYTHON) layout/lump_caps.py $< $@
