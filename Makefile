# NONA channel

CONFIG ?= signoff/nona.toml
BENCH ?= pulse
CORNER ?= tt
PYTHON ?= python3

.PHONY: sim test signoff pending crossings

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

# block benches at the specification's crossings, outside CI
CROSSINGS = ss_cold_bcs,ff_hot_low_wcs,tt_wcs,tt_bcs
crossings:
	@mkdir -p build
	signoff sim crossings/crossings.toml csa shaper follower bias --corner $(CROSSINGS) -j 4 \
		--out build/crossings > build/crossings.log 2>&1; echo $$? > build/crossings.status
	$(PYTHON) crossings/report.py build/crossings $$(cat build/crossings.status) > doc/crossings.md
