# NONA channel

CONFIG ?= signoff/nona.toml
BENCH ?= pulse
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim test signoff pending

# one bench at one corner, while designing
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/, as CI runs it
signoff:
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@cat signoff/pending
