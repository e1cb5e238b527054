# wesmi build and sign-off

PYTHON ?= python3
SIZING := sizing/primitives.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layouts signoff test figures clean

all: layouts signoff

layouts:
	$(PYTHON) -m wesmi.build $(SIZING)

signoff: layouts
	@status=0; for config in $(CONFIGS); do \
		echo "signoff: $$config"; \
		signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pip install --quiet -e ".[test]"
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build spec

FIGURES := hbt_quad,hbt_quad_ring,guard_ring,hbt_mirror

figures: layouts
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/render_layouts.py \
		-rd gds=build/gds -rd cells=$(FIGURES) -rd out=doc/images \
		-rd lyp=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
