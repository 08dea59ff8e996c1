# Kemflux: build, simulate and sign off.
#   make sim     the main job: the mission-mode sweep at typical, and its plot in doc/
#   make layout  kf_core and kf_seg drawn by layout/kf_core.py: build/layout/*.gds, and the
#                plots doc/layout_kf_core.png and doc/layout_kf_seg.png (generated, committed)
#   make extract their extraction, with each device's fingers merged (what the benches simulate)
#   make test    what CI runs: the measurement tests, the layout, then signoff run on each configuration
# One bench at one corner while designing: make bench B=sweep C=tt

PYTHON ?= python3
# the kit's PCells need the klayout module, which the EDA Python has
PYTHON_EXE ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= sweep
C ?= tt

.PHONY: sim test pytest layout extract signoff bench sweep top startup divider div_idle plots clean

sim: extract
	signoff sim signoff/kemflux.toml sweep --corner tt
	$(PYTHON) doc/plot_sweep.py build/signoff/kemflux.sim.sweep/spec/sweep/tt/sweep_steps.csv doc/sweep_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

layout:
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/kf_core.py build/layout doc

extract: layout
	signoff extract signoff/kf_core.toml kf_core kf_seg
	for c in kf_core kf_seg; do \
	  $(PYTHON) layout/merge_fingers.py ip/$$c.spice build/extracted/$$c.spice build/extracted/$$c.merged.spice; done

signoff: extract
	@echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

bench: extract
	signoff sim signoff/kemflux.toml $(B) --corner $(C)

sweep top startup divider div_idle: extract
	signoff sim signoff/kemflux.toml $@ --corner $(C)

clean:
	rm -rf build
