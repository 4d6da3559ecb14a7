SHELL    := /bin/bash
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# abc in yosys can hang with a long TMPDIR
export TMPDIR := /tmp

BUILD    := build
XSCHEMRC := xschem/xschemrc
XCELLS   := comparator cdac bootstrap dac_sw top_reset

.PHONY: all setup check-tools weights schematics logic stress test signoff clean
all: schematics logic stress

# set-up on a fresh machine
setup: check-tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

TOOLS := ngspice xschem yosys iverilog vvp signoff patch
check-tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "error: $$t is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "error: no sky130A under $(PDK_ROOT)"; exit 1; }

# tests and sign-off
# pytest exits with 5 when no test ran, and make fails on it like any other error
test: setup all
	$(PYTHON) -m pytest -q tests

# each whole-converter simulation holds about 1.9 GB, and two benches run two of them a job, so
# five jobs keep the peak near 19 GB (ten simulations); eleven at 2.2 GB each ran this 23 GB
# machine out of memory
SIGNOFF_JOBS ?= 5
signoff: setup all
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run -j $(SIGNOFF_JOBS) $$c; done

# generated weights, committed
weights:
	$(PYTHON) tools/weights.py --svh rtl/weights.svh --spice spice/weights.spice
	$(PYTHON) tools/cdac_netlist.py --weights spice/weights.spice --out xschem/cdac.sch

# leaf cells
schematics: $(XCELLS:%=$(BUILD)/xschem/%.spice)

# xschem needs a .xschem folder in HOME, and one cell a call keeps it from exiting early
$(BUILD)/xschem/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# stress checks
stress: $(BUILD)/stress/checks.inc

$(BUILD)/stress/checks.inc: tools/stress.py spice/sar_adc.spice $(addprefix $(BUILD)/xschem/,bootstrap.spice dac_sw.spice comparator.spice top_reset.spice)
	$(PYTHON) tools/stress.py checks --out $@

-include mk/*.mk

clean:
	rm -rf $(BUILD)
