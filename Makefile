# ----------------------------------------------------------------------
# Makefile  CHUQ targets at typical and the project check
# ----------------------------------------------------------------------
PYTHON  ?= python3
CORNER  ?= tt
BUILD   := build
CTRL    := $(BUILD)/ctrl/chuq_ctrl.spice
RUN     := $(PYTHON) -m chuq.ngspice

.PHONY: all ctrl sparams gain-control readout test signoff check clean

all: sparams gain-control readout

# ======================================================================
# Select logic
# ======================================================================

ctrl: $(CTRL)

# abc can hang where TMPDIR is long, so it is set short
$(CTRL): rtl/chuq_ctrl.sv rtl/synth_ctrl.tcl rtl/ctrl_spice.py
	mkdir -p $(BUILD)/ctrl
	TMPDIR=/tmp yosys -q -l $(BUILD)/ctrl/yosys.log -c rtl/synth_ctrl.tcl
	$(PYTHON) rtl/ctrl_spice.py $(BUILD)/ctrl/chuq_ctrl.json $@

# ======================================================================
# Typical-corner records
# ======================================================================

sparams: $(CTRL)
	$(RUN) benches/sparam.sp $(CORNER) $(BUILD)/make/sparam/$(CORNER) "python3 -m chuq.post sparam"
	$(RUN) benches/hybrid.sp $(CORNER) $(BUILD)/make/hybrid/$(CORNER) "python3 -m chuq.hybrid"
	$(RUN) benches/stability.sp $(CORNER) $(BUILD)/make/stability/$(CORNER) "python3 -m chuq.stability"
	$(PYTHON) -m chuq.plots sparams $(CORNER)

gain-control: $(CTRL)
	$(RUN) benches/gain_control.sp $(CORNER) $(BUILD)/make/gain_control/$(CORNER) "python3 -m chuq.post gain_control"

readout: $(CTRL)
	$(RUN) benches/testmode.sp $(CORNER) $(BUILD)/make/testmode/$(CORNER) "python3 -m chuq.post testmode"

# ======================================================================
# Check
# ======================================================================

test:
	$(PYTHON) -m pytest -q tests

signoff: $(CTRL)
	signoff run signoff/chuq.toml

check: $(CTRL) test signoff

clean:
	rm -rf $(BUILD)
