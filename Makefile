# =============================================================================
# Makefile : netlists, logic, stimuli, tests and sign-off of LTIA
# =============================================================================

SHELL     := /bin/bash
.SHELLFLAGS := -o pipefail -c

PDK_ROOT  ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

BUILD     := build
CELLS     := ltia_core ltia_cmfb ltia_bias ltia_comp
NETLISTS  := $(CELLS:%=$(BUILD)/spice/%.spice)
XSCHEMRC  := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XHOME     := $(CURDIR)/$(BUILD)/xschem_home
PYTHON    ?= python3
VENV      := $(BUILD)/venv
TOOLS_PY  := $(VENV)/bin/python

STIMULI   := prbs_1ma prbs_1m5a prbs_ladder channel
STIMULUS_FILES := $(STIMULI:%=$(BUILD)/stimuli/%.sp)

.PHONY: all kit netlists rtl stimuli layout extract antenna flow test channel signoff crossed model-eye plots plain clean

all: netlists rtl stimuli layout extract

# xschem writes an empty netlist without a word when the kit is missing
kit:
	@test -f $(XSCHEMRC) || { echo "make: no IHP SG13G2 kit under PDK_ROOT=$(PDK_ROOT) ($(XSCHEMRC) is missing)"; exit 1; }
	@test -d $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models || { echo "make: the SG13G2 ngspice models are missing under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

# -----------------------------------------------------------------------------
# Leaf-cell netlists
# -----------------------------------------------------------------------------

netlists: $(NETLISTS)

# xschem exits 0 on most faults, so the netlist is checked for its subcircuit.
$(BUILD)/spice/%.spice: xschem/%.sch | kit
	@mkdir -p $(@D) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }

# -----------------------------------------------------------------------------
# Python packages
# -----------------------------------------------------------------------------

# The layout steps and the tests run in a virtual environment of their own,
# because the system Python may refuse packages from pip.
$(VENV)/installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(TOOLS_PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# -----------------------------------------------------------------------------
# Drawn core
# -----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: $(BUILD)/gds/ltia_core.gds

# Magic exits 0 when the script stops on an error, so the GDS is removed first
# and its absence is the failure.
$(BUILD)/gds/ltia_core.gds: layout/ltia_core.tcl layout/extblock.py $(VENV)/installed
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ltia_core.tcl > $(@D)/ltia_core.log 2>&1 || true
	@test -s $@ || { grep -i error $(@D)/ltia_core.log; echo "magic wrote no $@"; exit 1; }
	$(TOOLS_PY) layout/extblock.py $@

# Capacitance extraction with parallel fingers merged, which the macro's
# benches simulate
CORE_PORTS := vdd vss inp inn outp outn xp xn vbn vb5 fbp fbn vb2_trim vb2

extract: $(BUILD)/pex/ltia_core.spice

$(BUILD)/pex/ltia_core.spice: $(BUILD)/gds/ltia_core.gds layout/flatten.py layout/ltia_core_extract.tcl layout/pex_finish.py $(VENV)/installed
	@mkdir -p $(@D)
	@rm -f $@ $(@D)/ltia_core_magic.spice
	$(TOOLS_PY) layout/flatten.py $< $(@D)/ltia_core_flat.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/ltia_core_extract.tcl > $(@D)/extract.log 2>&1 || true
	@test -s $(@D)/ltia_core_magic.spice || { tail $(@D)/extract.log; echo "magic extracted no netlist"; exit 1; }
	$(TOOLS_PY) layout/pex_finish.py $(@D)/ltia_core_magic.spice $@ ltia_core $(CORE_PORTS)

# Antenna ratios by the kit's KLayout deck, which the sign-off leaves out. The
# deck exits 1 on a violation.
DRC_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py

antenna: $(BUILD)/gds/ltia_core.gds $(VENV)/installed
	@rm -rf $(BUILD)/antenna
	$(TOOLS_PY) $(DRC_DECK) --path=$< --topcell=ltia_core --run_dir=$(CURDIR)/$(BUILD)/antenna \
	  --antenna_only --mp=1 > $(BUILD)/antenna.log 2>&1 \
	  || { grep -E 'ERROR|Violated' $(BUILD)/antenna.log; echo "make: antenna check of ltia_core failed"; exit 1; }
	@grep -q 'Completed running Antenna checks' $(BUILD)/antenna.log || { echo "make: the antenna deck did not finish"; exit 1; }
	@echo "antenna: ltia_core has no antenna violation"

# -----------------------------------------------------------------------------
# Trim logic for d_cosim
# -----------------------------------------------------------------------------

rtl: $(BUILD)/rtl/ltia_trim.vvp

$(BUILD)/rtl/ltia_trim.vvp: rtl/ltia_trim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# -----------------------------------------------------------------------------
# Trim logic through OpenROAD
# -----------------------------------------------------------------------------

# Every run starts from the RTL in a cleared folder and prints its figures.
flow:
	sh flow/run.sh $(BUILD)/flow

# -----------------------------------------------------------------------------
# PRBS7 photocurrent stimuli
# -----------------------------------------------------------------------------

stimuli: $(STIMULUS_FILES)

$(BUILD)/stimuli/prbs_1ma.sp: tools/prbs.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) tools/prbs.py --packets 1m --start 20e-9 --pwl $@ --record $(@:.sp=.json)

$(BUILD)/stimuli/prbs_1m5a.sp: tools/prbs.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) tools/prbs.py --packets 1.5m --start 20e-9 --pwl $@ --record $(@:.sp=.json)

$(BUILD)/stimuli/prbs_ladder.sp: tools/prbs.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) tools/prbs.py --packets 10u,20u,50u,100u,200u,0.5m,1m,1.5m --start 20e-9 --pwl $@ --record $(@:.sp=.json)

# power-up, reset, trim search, then weak, strong and weak packets
$(BUILD)/stimuli/channel.sp: tools/prbs.py Makefile
	@mkdir -p $(@D)
	$(PYTHON) tools/prbs.py --packets 10u,1m,10u --start 2.7e-6 --pwl $@ --record $(@:.sp=.json)

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: all
	$(TOOLS_PY) -m pytest -q tests

channel: all
	signoff sim signoff/ltia.toml channel --corner typ | tee $(BUILD)/channel.txt
	@grep -qE '\btrim_code=[0-9]' $(BUILD)/channel.txt || { echo "make: the channel run printed no trim code"; exit 1; }
	@grep -oE '\b(trim_code|search_ns)=[0-9.e+-]+' $(BUILD)/channel.txt | sed 's/=/ = /'

signoff: all
	signoff run signoff/ltia.toml
	signoff run signoff/ltia_core.toml

# -----------------------------------------------------------------------------
# Datasheet curves, drawn outside CI by tools/plots.py
# -----------------------------------------------------------------------------

PLOT_JOBS ?= 2
PLOT_RUNS := $(BUILD)/plots

# The sign-off rows may miss in these runs, and plots.py checks every
# waveform it reads. The trim run draws 24 mismatch samples of about
# 2 CPU minutes each.
plots: all $(VENV)/installed
	signoff sim signoff/ltia.toml ac eye noise range --corner typ,slow,fast --samples 0 \
	  -j $(PLOT_JOBS) --out $(PLOT_RUNS)/extracted || true
	signoff sim signoff/ltia.toml headroom --corner typ,slow,fast --samples 0 --schematic \
	  -j $(PLOT_JOBS) --out $(PLOT_RUNS)/schematic || true
	signoff sim signoff/ltia.toml trim --corner typ -j $(PLOT_JOBS) --out $(PLOT_RUNS)/trim || true
	$(TOOLS_PY) tools/plots.py --run $(PLOT_RUNS)/extracted/spec --schematic-run $(PLOT_RUNS)/schematic/spec \
	  --trim-run $(PLOT_RUNS)/trim/spec --record $(BUILD)/stimuli/prbs_1ma.json \
	  --ladder $(BUILD)/stimuli/prbs_ladder.json --out doc/plots

# -----------------------------------------------------------------------------
# Long PRBS7 eyes of the model, run once outside CI
# -----------------------------------------------------------------------------

model-eye: all
	$(PYTHON) tools/model_eye.py --out doc/model_eye.md

# -----------------------------------------------------------------------------
# Crossed corners, run once outside CI
# -----------------------------------------------------------------------------

CROSSED_CORNERS := ff_hot_low,ss_hot_high,ss_bcs,ff_wcs,sf,fs
CROSSED_BENCHES := tz ac noise loop classab startup comp decision eye

crossed: all
	signoff sim benches/crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) \
	  --samples 0 --out $(BUILD)/crossed | tee $(BUILD)/crossed.txt

# -----------------------------------------------------------------------------
# Plain design without the Class AB transconductor, run once outside CI
# -----------------------------------------------------------------------------

PLAIN_DIR   ?= $(BUILD)/plain
PLAIN_ROOT  := $(abspath $(PLAIN_DIR))
PLAIN_PATCH := $(CURDIR)/benches/plain/no_transconductor.patch
PLAIN_SIM   := signoff sim benches/plain/plain.toml id4sweep eye overload loop \
               --corner typ,slow --samples 0 --schematic -j 2

# The variant is a patched copy of the working tree, so the project keeps its
# transconductor. signoff exits 1 when a row misses (the 1 mA eye at slow),
# so compare.py checks every figure of both runs instead.
plain: netlists stimuli $(VENV)/installed
	rm -rf $(PLAIN_ROOT)/variant
	mkdir -p $(PLAIN_ROOT)/variant
	git ls-files -z --cached --others --exclude-standard | tar --null -T - -cf - | tar -xf - -C $(PLAIN_ROOT)/variant
	cd $(PLAIN_ROOT)/variant && patch -p1 --batch --quiet < $(PLAIN_PATCH)
	$(MAKE) -C $(PLAIN_ROOT)/variant netlists stimuli
	$(PLAIN_SIM) --out $(PLAIN_ROOT)/product | tee $(PLAIN_ROOT)/product.txt || true
	cd $(PLAIN_ROOT)/variant && $(PLAIN_SIM) --out $(PLAIN_ROOT)/plain | tee $(PLAIN_ROOT)/plain.txt || true
	$(TOOLS_PY) benches/plain/compare.py --product $(PLAIN_ROOT)/product --plain $(PLAIN_ROOT)/plain \
	  --command "$(PLAIN_SIM) --out FOLDER" --doc doc/plain_comparison.md --plot doc/plots/ltia_plain_id4.png

clean:
	rm -rf $(BUILD)
