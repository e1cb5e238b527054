# wesmi build and sign-off

PYTHON ?= python3
SIZING := sizing/primitives.toml
MIXER_SIZING := sizing/default.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Cells whose HBTs must sit in a guard ring and whose LO must be shielded
CHECKED := hbt_quad_ring guard_ring guard_ring_wide hbt_mirror hbt_mirror_ratio2 lo_route lo_route_long \
	guard_ring_odd hbt_quad_ring_least hbt_mirror_60 hbt_mirror_nx1 hbt_mirror_wide hbt_mirror_nx7 \
	hbt_mirror_nx1_wide hbt_mirror_ratio3

.PHONY: all layouts netlists node-voltages check-layout signoff test figures clean

all: layouts netlists check-layout signoff

layouts:
	$(PYTHON) -m wesmi.build $(SIZING)

# Mixer schematic and bench decks from xschem, filled from the sizing file
netlists:
	$(PYTHON) -m wesmi.mixer $(MIXER_SIZING)

# Regenerate doc/node_voltages.rst from the mixer netlist
node-voltages: netlists
	$(PYTHON) doc/node_voltages.py

check-layout:
	$(PYTHON) -m wesmi.layout_check $(CHECKED:%=build/gds/%.gds)

signoff: layouts netlists
	@status=0; for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pip install --quiet -e ".[test]"
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build spec

FIGURES := hbt_quad,hbt_quad_ring,guard_ring,hbt_mirror,rppd_array,cmim_array,lo_route

figures: layouts
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layouts.py \
		-rd gds=build/gds -rd cells=$(FIGURES) -rd out=doc/images \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
