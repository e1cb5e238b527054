# wesmi build and sign-off

PYTHON ?= python3
SIZING := sizing/primitives.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all layouts signoff test clean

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
