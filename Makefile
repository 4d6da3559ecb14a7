# pirouette-sar build. `make` builds every view that the sign-off simulates; `make test` runs the
# project's own tests; `make signoff` runs the sign-off command on each configuration.
SHELL    := /bin/bash
PYTHON   ?= python3
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
# Yosys's abc can hang with a long TMPDIR.
export TMPDIR := /tmp

BUILD    := build
XSCHEMRC := xschem/xschemrc
# The leaf cells drawn in xschem, netlisted one after another (see the xschem rule).
XCELLS   := comparator cdac bootstrap dac_sw

.PHONY: all setup check-tools weights schematics logic stress test signoff clean
all: schematics logic stress

# ---- set-up on a fresh machine: the Python packages the project imports ----
# The EDA tools (ngspice, xschem, Yosys, Icarus, signoff) come with the machine; check-tools says
# which one is missing rather than letting a later step fail obscurely.
setup: check-tools
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

TOOLS := ngspice xschem yosys iverilog vvp signoff patch
check-tools:
	@for t in $(TOOLS); do command -v $$t >/dev/null || { echo "error: $$t is not installed"; exit 1; }; done
	@test -d $(PDK_ROOT)/sky130A || { echo "error: no sky130A under $(PDK_ROOT)"; exit 1; }

# ---- the two commands of the README: the tests, and the whole sign-off ----
# pytest's exit 5 (no test ran) is a failure here like any other non-zero exit.
test: setup all
	$(PYTHON) -m pytest -q tests

signoff: setup all
	@set -e; for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$c"; signoff run $$c; done

# ---- weights: the redundant-weight search writes the one generated weights file (committed) ----
weights:
	$(PYTHON) tools/weights.py --svh rtl/weights.svh --spice spice/weights.spice
	$(PYTHON) tools/cdac_netlist.py --weights spice/weights.spice --out xschem/cdac.sch

# ---- leaf cells: xschem schematics netlisted as subcircuits ----
schematics: $(XCELLS:%=$(BUILD)/xschem/%.spice)

# xschem needs a HOME with a .xschem folder; netlisting one cell a call keeps it from exiting early.
$(BUILD)/xschem/%.spice: xschem/%.sch $(XSCHEMRC)
	@mkdir -p $(@D) $${HOME:-/tmp}/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# ---- stress: the checks of every transistor of the boosted and switched cells ----
stress: $(BUILD)/stress/checks.inc

$(BUILD)/stress/checks.inc: tools/stress.py spice/sar_adc.spice $(addprefix $(BUILD)/xschem/,bootstrap.spice dac_sw.spice comparator.spice)
	$(PYTHON) tools/stress.py checks --out $@

-include mk/*.mk

clean:
	rm -rf $(BUILD)
