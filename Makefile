# ----------------------------------------------------------------------
# Makefile  CHUQ targets at typical and the project check
# ----------------------------------------------------------------------
BUILD   := build
VENV    := $(abspath $(BUILD)/venv)
PYTHON  ?= $(VENV)/bin/python3
CORNER  ?= tt
CTRL    := $(BUILD)/ctrl/chuq_ctrl.spice
LAYOUT  := $(BUILD)/layout/chuq_core.gds

# signoff's post and command benches call python3 -m chuq..., so the
# project's environment must come first on PATH for every recipe.
export PATH := $(VENV)/bin:$(PATH)

# Runs go through signoff so that make and sign-off share one header.
# signoff keeps each run in OUT/spec/BENCH/CORNER.
SIM     := signoff sim signoff/chuq.toml
NOMINAL := --samples 0 -j 1

.PHONY: all venv ctrl layout rules layout-plot pin-sweep sparams gain-control readout gc-readout band-check screen-crossings corners model-mc model-reflection model-linearity model-spectra bad-inputs crossings test signoff check clean

all: sparams gain-control readout

# ======================================================================
# Python environment
# ======================================================================
# The stamp is written only after pip succeeds, so an interrupted
# install is repeated on the next call.

PYENV   := $(VENV)/installed

venv: $(PYENV)

$(PYENV): requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	PIP_CACHE_DIR=$(abspath $(BUILD)/pip-cache) $(VENV)/bin/pip install -q \
	    --disable-pip-version-check -r requirements.txt
	touch $@

# Every run of the whole circuit extracts the drawn core and includes
# the routed select logic.
BUILT   := $(PYENV) $(CTRL) $(LAYOUT)

# ======================================================================
# Select logic
# ======================================================================
# The stock flow routes the decoder, and the routed netlist with its
# extracted net loads becomes the subcircuit that chuq_top includes.

ROUTED  := $(BUILD)/ctrl/flow/results/ihp-sg13g2/chuq_ctrl/base
FLOW_IN := rtl/chuq_ctrl.sv $(wildcard flow/*) chuq/flow.py

ctrl: $(CTRL)

$(CTRL): $(FLOW_IN) rtl/routed_ctrl.tcl rtl/ctrl_spice.py | $(PYENV)
	mkdir -p $(BUILD)/ctrl
	$(PYTHON) -m chuq.flow --out $(BUILD)/ctrl
	CTRL_DIR=$(BUILD)/ctrl yosys -q -l $(BUILD)/ctrl/yosys.log -c rtl/routed_ctrl.tcl
	$(PYTHON) rtl/ctrl_spice.py $(BUILD)/ctrl/chuq_ctrl.json $(ROUTED)/6_final.spef $@

# ======================================================================
# Drawn core
# ======================================================================
# KLayout's own Python draws the core from the kit's PCells.

layout: $(LAYOUT)

$(LAYOUT): layout/chuq_core.py layout/kit.py layout/returns.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name KLayout's Python"; exit 1; }
	mkdir -p $(BUILD)/layout
	"$(PYTHON_EXE)" layout/chuq_core.py $@

rules: $(LAYOUT)
	"$(PYTHON_EXE)" layout/rules.py --strict $(LAYOUT) chuq_core

layout-plot: $(LAYOUT)
	"$(PYTHON_EXE)" layout/plot.py $(LAYOUT) doc/figures/chuq_core_layout.png

# ======================================================================
# Typical-corner records
# ======================================================================

sparams: $(BUILT)
	$(SIM) sparam --corner $(CORNER) $(NOMINAL) --out $(BUILD)/make/sparam/$(CORNER)
	$(SIM) hybrid --corner $(CORNER) $(NOMINAL) --out $(BUILD)/make/hybrid/$(CORNER)
	$(SIM) stability --corner $(CORNER) $(NOMINAL) --out $(BUILD)/make/stability/$(CORNER)
	$(PYTHON) -m chuq.plots sparams $(CORNER)

gain-control: $(BUILT)
	$(SIM) gain_control --corner $(CORNER) $(NOMINAL) --out $(BUILD)/make/gain_control/$(CORNER)
	$(SIM) gain_sweep --corner $(CORNER) $(NOMINAL) --out $(BUILD)/make/gain_sweep/$(CORNER)
	$(PYTHON) -m chuq.plots gain-control $(CORNER)

readout: $(BUILT)
	$(SIM) testmode --corner $(CORNER) $(NOMINAL) --out $(BUILD)/make/testmode/$(CORNER)
	$(PYTHON) -m chuq.plots readout $(CORNER)

# Gain-control range read through the detectors, as the tester does
gc-readout: $(BUILT)
	$(SIM) gc_readout --corner $(CORNER) $(NOMINAL) --out $(BUILD)/make/gc_readout/$(CORNER)

# Band screen of the nominal die against RFIN-driven transients at every
# band step, at the sign-off corners, at fast_hot and at the wafer test
# procedure's own supplies on three process sets, and at BAND_FINE again
# with both time steps halved at three steps. chuq.bandcheck writes the
# harmonics table that det and testmode read (chuq/band_harmonics.toml)
# from these runs. Each band_check run takes about 10 CPU-minutes.
BAND_STEPS   := 4e9,4.5e9,5e9,5.5e9,6e9,6.5e9,7e9,7.5e9,8e9
BAND_HALVED  := 4.5e9,6e9,7.5e9
BAND_SIGNOFF := tt slow_hot slow_cold fast_cold
BAND_CROSSED := fast_hot tester_slow_hot tester_slow_cold tester_fast_cold
BAND_FINE    := fast_cold
BAND_OUT     := $(BUILD)/band_check

# A missed row ends signoff sim with an error, so make goes on, and
# chuq.bandcheck fails on any run that left no readings.
band-check: $(BUILT)
	for corner in $(BAND_SIGNOFF) $(BAND_CROSSED); do \
	    config=signoff/chuq.toml; \
	    case " $(BAND_CROSSED) " in *" $$corner "*) config=benches/crossings.toml;; esac; \
	    signoff sim $$config det --corner $$corner $(NOMINAL) --out $(BAND_OUT)/$$corner/det; \
	    signoff sim $$config band_check --corner $$corner --samples 0 -j 8 --at freq=$(BAND_STEPS) \
	        --out $(BAND_OUT)/$$corner/coarse; \
	done; true
	-$(SIM) det --corner $(BAND_FINE) $(NOMINAL) --at tmax=5e-12 --out $(BAND_OUT)/$(BAND_FINE)/det_fine
	-$(SIM) band_check --corner $(BAND_FINE) --samples 0 -j 8 --at freq=$(BAND_HALVED) --at tmax=2.5e-12 \
	    --out $(BAND_OUT)/$(BAND_FINE)/fine
	$(PYTHON) -m chuq.bandcheck $(BAND_OUT) --write chuq/band_harmonics.toml

# Gain and both imbalances at every corner, for the datasheet
CORNERS := tt slow_hot slow_cold fast_cold

corners: $(BUILT)
	for corner in $(CORNERS); do \
	    $(SIM) sparam --corner $$corner $(NOMINAL) --out $(BUILD)/make/sparam/$$corner || exit 1; \
	done
	$(PYTHON) -m chuq.plots corners

# ======================================================================
# Pin impedances, outside CI
# ======================================================================
# Steps each ground pin's own inductance, the difference between the two
# stage-2 returns, the leg that the grounds share and the VCC pin upward
# until a row misses: sparam_pins at tt and slow_cold, stability_pins at
# tt, slow_cold and fast_cold. The result goes in doc/datasheet.rst.

pin-sweep: $(BUILT)
	$(PYTHON) -m chuq.pinsweep --out $(BUILD)/pin_sweep

# ======================================================================
# Model records, outside CI
# ======================================================================
# The Monte Carlo takes the core's spread from the model bench's 30
# transistor samples and compares each seed with the sparam run of the
# same seed.

MODEL_MC := $(BUILD)/model_mc/$(CORNER)

model-mc: $(BUILT)
	$(SIM) model --corner $(CORNER) $(NOMINAL) --out $(MODEL_MC)/nominal
	$(SIM) model --corner $(CORNER) --samples 30 -j 1 --out $(MODEL_MC)/samples
	$(SIM) sparam --corner $(CORNER) --samples 30 -j 1 --out $(MODEL_MC)/sparam
	$(PYTHON) -m chuq.montecarlo $(CORNER) --nominal $(MODEL_MC)/nominal/spec/model/$(CORNER) \
	    --samples $(MODEL_MC)/samples/spec/model --sparam $(MODEL_MC)/sparam/spec/sparam

model-reflection: $(BUILT)
	$(PYTHON) -m chuq.model reflection
	for corner in $(CORNERS); do \
	    $(SIM) model_off --corner $$corner $(NOMINAL) --out $(BUILD)/model_off/$$corner || exit 1; \
	done

# ======================================================================
# Bad inputs, linearity and spectra, outside CI
# ======================================================================
# One bench at one corner a call, each in its own run folder under
# build/records, with its CPU time in the log beside it. Every run is
# made even when one fails, and the target fails at the end if any did.
# The results are recorded in doc/bad_inputs.rst.

RECORDS      := signoff sim benches/records.toml
RECORDED     := $(BUILD)/records
BAD_CORNERS  := tt slow_cold fast_cold
IRR_CORNERS  := tt slow_hot slow_cold fast_cold
CORE_FREQS   := 4e9 6e9 8e9

bad-inputs: $(BUILT)
	@failed=""; \
	for corner in $(BAD_CORNERS); do for bench in bad_pins bad_ground bad_overdrive; do \
	    out=$(RECORDED)/$$bench/$$corner; mkdir -p $(RECORDED)/$$bench; \
	    echo "$(RECORDS) $$bench --corner $$corner $(NOMINAL) --out $$out"; \
	    $(TIMED) -o $$out.log $(RECORDS) $$bench --corner $$corner $(NOMINAL) --out $$out \
	        > $$out.log 2>&1 || failed="$$failed $$bench@$$corner"; \
	    cat $$out.log; \
	done; done; \
	if [ -n "$$failed" ]; then echo "bad inputs failed:$$failed"; exit 1; fi

# The core runs at each frequency and the whole circuit at 6 GHz, then
# the model combines the core curves with the hybrid's element form.
model-linearity: $(BUILT)
	@failed=""; mkdir -p $(RECORDED)/lin_core $(RECORDED)/lin_top; \
	for freq in $(CORE_FREQS); do \
	    out=$(RECORDED)/lin_core/tt_$$freq; \
	    echo "$(RECORDS) lin_core --corner tt --at frf=$$freq $(NOMINAL) --out $$out"; \
	    $(TIMED) -o $$out.log $(RECORDS) lin_core --corner tt --at frf=$$freq $(NOMINAL) --out $$out \
	        > $$out.log 2>&1 || failed="$$failed lin_core@$$freq"; \
	    cat $$out.log; \
	done; \
	out=$(RECORDED)/lin_top/tt; \
	echo "$(RECORDS) lin_top --corner tt $(NOMINAL) --out $$out"; \
	$(TIMED) -o $$out.log $(RECORDS) lin_top --corner tt $(NOMINAL) --out $$out \
	    > $$out.log 2>&1 || failed="$$failed lin_top"; \
	cat $$out.log; \
	if [ -n "$$failed" ]; then echo "linearity runs failed:$$failed"; exit 1; fi; \
	$(PYTHON) -m chuq.linearity model \
	    $$(find $(RECORDED)/lin_core -name core_tone.csv -printf '%h\n' | sort) \
	    --top $$(find $(RECORDED)/lin_top/tt -name top_tone_i.csv -printf '%h\n')

# Image rejection over the band from the sparam bench at every corner.
# The long output spectrum comes from lin_top in model-linearity.
model-spectra: $(BUILT)
	@failed=""; mkdir -p $(RECORDED)/sparam; \
	for corner in $(IRR_CORNERS); do \
	    out=$(RECORDED)/sparam/$$corner; \
	    echo "$(RECORDS) sparam --corner $$corner $(NOMINAL) --out $$out"; \
	    if $(TIMED) -o $$out.log $(RECORDS) sparam --corner $$corner $(NOMINAL) --out $$out > $$out.log 2>&1; then \
	        $(PYTHON) -m chuq.linearity irr $$(find $$out -name port1.dat -printf '%h\n') >> $$out.log 2>&1 \
	            || failed="$$failed irr@$$corner"; \
	    else failed="$$failed sparam@$$corner"; fi; \
	    cat $$out.log; \
	done; \
	if [ -n "$$failed" ]; then echo "spectra runs failed:$$failed"; exit 1; fi

# ======================================================================
# Crossings, outside CI
# ======================================================================
# Each block's shortest bench at the crossings of the specification's
# ranges, one run folder each. The core and whole-circuit benches run on
# the extraction. hybrid and gate_sweep include blocks below chuq_top
# directly, so they run on the schematic. Every run is made even when one
# fails, and the target fails at the end if any did.

CROSS       := signoff sim benches/crossings.toml
CROSSED     := $(BUILD)/crossings
PROCESS     := fast_hot_low slow_hot_high cap_fast_hbt_slow cap_slow_hbt_fast
SCHEMATIC   := hybrid gate_sweep
CROSSINGS   := $(foreach corner,$(PROCESS),hybrid@$(corner) sparam@$(corner) sparam_off@$(corner) \
               core_match@$(corner) bias_step@$(corner) bias_loop@$(corner) det@$(corner) \
               gate_sweep@$(corner)) \
               bias_step@tt power@tt sparam@vtest_off bias_step@vtest_off bias_loop@vtest_off \
               power@vtest_off bias_step@slow_cold sparam@vtest_off_cold bias_step@vtest_off_cold \
               bias_loop@vtest_off_cold \
               sparam_off@vcc_off bias_step@vcc_off sparam_off@fast_cold function@fast_cold \
               testmode@fast_hot
AMPS_OFF    := --at iref_on=0 --at igc_on=0
TIMED       := /usr/bin/time -a -f "cpu %U s user, %S s system"

# The amplifiers-off transient at fast_cold (function) runs with both
# bias currents at zero. The count of safe-operating-area warnings and the
# largest |Vce| of every run are added to its log.
crossings: $(BUILT)
	@failed=""; \
	for run in $(CROSSINGS); do \
	    bench=$${run%@*}; corner=$${run#*@}; extra=""; \
	    case " $(SCHEMATIC) " in *" $$bench "*) extra="--schematic";; esac; \
	    if [ $$bench = function ]; then extra="$(AMPS_OFF)"; fi; \
	    out=$(CROSSED)/$$bench/$$corner; log=$$out.log; \
	    mkdir -p $(CROSSED)/$$bench; \
	    echo "$(CROSS) $$bench --corner $$corner $(NOMINAL) $$extra --out $$out"; \
	    $(TIMED) -o $$log $(CROSS) $$bench --corner $$corner $(NOMINAL) $$extra --out $$out \
	        > $$log 2>&1 || failed="$$failed $$run"; \
	    warnings=$$(find $$out -name run.log -exec cat {} + 2>/dev/null | grep -c 'has exceeded'); \
	    vce=$$(find $$out -name run.log -exec cat {} + 2>/dev/null | grep -o '|Vce|=[0-9.e+-]*' \
	        | cut -d= -f2 | sort -g | tail -n 1); \
	    echo "soa warnings $$warnings, largest |Vce| $${vce:-none}" >> $$log; \
	    cat $$log; \
	done; \
	if [ -n "$$failed" ]; then echo "crossings missed or failed:$$failed"; exit 1; fi

# The band screen over 30 fixed-seed samples at the crossings where the
# wafer test procedure's own supplies apply, and at fast_hot; one line a
# corner: samples, samples that meet the rows, mean pass share.
SCREEN_CROSSED := fast_hot tester_slow_hot tester_slow_cold tester_fast_cold

screen-crossings: $(BUILT)
	mkdir -p $(CROSSED)/screen
	for corner in $(SCREEN_CROSSED); do \
	    $(CROSS) det --corner $$corner --samples 30 -j 8 --out $(CROSSED)/screen/$$corner \
	        > $(CROSSED)/screen/$$corner.log 2>&1; \
	done; true
	for corner in $(SCREEN_CROSSED); do \
	    $(PYTHON) -m chuq.screen $(CROSSED)/screen/$$corner/spec/det || exit 1; \
	done

# ======================================================================
# Check
# ======================================================================

# The model tests read the routed logic netlist.
test: $(PYENV) $(CTRL)
	$(PYTHON) -m pytest -q tests

signoff: $(BUILT)
	signoff run signoff/chuq.toml
	signoff run signoff/chuq_core.toml

check: $(BUILT) test signoff

clean:
	rm -rf $(BUILD)
