# NONA channel

CONFIG ?= signoff/nona.toml
BENCH ?= pulse
CORNER ?= tt
PYTHON ?= python3
# the Python that has the klayout module (the machine's $PYTHON_EXE)
PYTHON_EXE ?= python3

.PHONY: sim test signoff pending gds layout layout-png crossings datasheet model code-table code-ranges \
	records overload-comparison

# the csa core's extracted netlist, which every bench simulates
LAYOUT = build/layout/csa_extracted.spice
$(LAYOUT): layout/csa.py layout/merge.py cells/csa.spice
	$(MAKE) layout

# the channel's Verilog-A model, compiled by OpenVAF
MODEL = build/model/nona.osdi
$(MODEL): model/nona.va
	@mkdir -p build/model
	openvaf model/nona.va -o $(MODEL)

model: $(MODEL)

# one bench at one corner, while designing
sim: $(LAYOUT) $(MODEL)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q tests

# the drawn csa core: build/layout/csa.gds
gds:
	$(PYTHON_EXE) layout/csa.py

# and the netlist that the benches simulate: Magic's extraction (the LVS match must hold), with
# the parallel fingers merged
layout: gds
	signoff extract signoff/csa.toml csa -D extracted= --to build/layout/magic
	$(PYTHON) layout/merge.py build/layout/magic/csa.spice build/layout/csa_extracted.spice

# the picture of it in doc/, after make layout
layout-png:
	$(PYTHON_EXE) layout/plot.py

# both configurations in signoff/, as CI runs them
# They run at once: the core's three runs take three more processes beside the channel's, which
# would otherwise leave most cores idle for minutes. Each log is printed whole when both are done.
CORES ?= $(shell nproc)
signoff: $(LAYOUT) $(MODEL)
	@mkdir -p build
	@configs="$$(ls signoff/*.toml | grep -v '\.limits\.toml$$' | tr '\n' ' ')"; \
	test "$$configs" = "signoff/csa.toml signoff/nona.toml " || \
		{ echo "signoff/ holds other configurations than csa and nona: $$configs"; exit 1; }; \
	signoff run signoff/csa.toml -j 3 > build/signoff_csa.log 2>&1 & core=$$!; \
	signoff run signoff/nona.toml -j $(CORES) > build/signoff_nona.log 2>&1; channel=$$?; \
	wait $$core; core=$$?; \
	for name in csa nona; do echo "signoff run signoff/$$name.toml"; cat build/signoff_$$name.log; done; \
	test $$core -eq 0 -a $$channel -eq 0

pending:
	@cat signoff/pending

# block benches at the specification's crossings, outside CI
CROSSINGS = ss_cold_bcs,ff_hot_low_wcs,tt_wcs,tt_bcs
crossings: $(LAYOUT)
	@mkdir -p build
	git describe --always --dirty > build/crossings.commit
	signoff sim crossings/crossings.toml csa_block shaper follower bias --corner $(CROSSINGS) -j 4 \
		--out build/crossings > build/crossings.log 2>&1; echo $$? > build/crossings.status
	$(PYTHON) crossings/report.py build/crossings $$(cat build/crossings.status) \
		$$(cat build/crossings.commit) > doc/crossings.md

# doc/datasheet.md and its curves from a whole sign-off run, outside CI (needs matplotlib)
RUN ?= build/signoff/nona
RUN_COMMIT ?= $(shell git describe --always --dirty)
CODE_TABLE ?= nona/code_table.csv
MADE_BY ?= run in a work tree
OVERLOAD_COMPARISON ?= build/overload_comparison
datasheet:
	$(PYTHON) datasheet/generate.py $(RUN) $(RUN_COMMIT) --made-by "$(MADE_BY)" \
		$(if $(wildcard $(CODE_TABLE)),--code-table $(CODE_TABLE)) \
		$(if $(wildcard $(OVERLOAD_COMPARISON)/spec),--overload-comparison $(OVERLOAD_COMPARISON))

# the trim procedure's code table, from 31 channel runs at tt, outside CI
# The table depends on the channel and its benches alone, so only those make the state dirty.
code-table: $(LAYOUT)
	@mkdir -p build
	state=$$(git rev-parse --short HEAD); \
	if [ -n "$$(git status --porcelain -- cells benches testbench layout signoff records)" ]; then \
		state="$$state with uncommitted changes to the channel or its benches"; fi; \
	echo "$$state" > build/code_table.commit
	signoff sim records/records.toml code_table --corner tt --out build/records
	$(PYTHON) records/code_table.py build/records/spec/code_table/tt/command.log \
		"extracted csa core, other blocks schematic, at $$(cat build/code_table.commit)"

# the ends of both code ranges at the tester's condition at each process corner, outside CI,
# for the datasheet
code-ranges: $(LAYOUT)
	signoff sim records/records.toml code_ranges --corner tt,slow_tester,fast_tester -j 3 \
		--out build/code_ranges

# records on the Verilog-A model, outside CI: code tables and linearity at each corner, and a
# synthetic lot trimmed by the production procedure, written to doc/records.md
RECORD_CORNERS = tt,slow_cold,fast_hot,slow_tester,fast_tester
records: $(LAYOUT) $(MODEL)
	@mkdir -p build
	git describe --always --dirty > build/records.commit
	signoff sim records/records.toml model_records --corner $(RECORD_CORNERS) -j 5 \
		--out build/records_model > build/records_model.log 2>&1; echo $$? > build/records_model.status
	PYTHONPATH=. $(PYTHON) records/lot.py build/records_model > build/records_lot.log 2>&1; echo $$? > build/records_lot.status
	$(PYTHON) records/report.py build/records_model $$(cat build/records_model.status) \
		$$(cat build/records_lot.status) $$(cat build/records.commit) > doc/records.md

# the overload recovery with the pull-down held off, outside CI, written to
# doc/overload_comparison.md
overload-comparison: $(LAYOUT)
	@mkdir -p build
	git describe --always --dirty > build/overload_comparison.commit
	signoff sim records/records.toml overload_comparison --corner tt,slow_cold,fast_hot -j 2 \
		--out build/overload_comparison > build/overload_comparison.log 2>&1; \
		echo $$? > build/overload_comparison.status
	$(PYTHON) records/overload_comparison.py build/overload_comparison \
		$$(cat build/overload_comparison.status) $$(cat build/overload_comparison.commit) \
		build/overload_comparison.log > doc/overload_comparison.md
