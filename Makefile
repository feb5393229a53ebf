CORNER ?= tt
PYTHON ?= python3
# Two signoff workers beyond the cores, so that the loop and flow benches, which come last in
# signoff's order and are the longest, start sooner. The other benches run at nice 10
# (signoff/yelka.toml), so that those two keep their cores once they run.
JOBS ?= $(shell echo $$(( $$(nproc) + 2 )))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: deps dco div tdc loop loop-ci test pytest signoff budget cocotb layout datasheet

# SET-UP
deps: build/.deps
build/.deps: requirements.txt
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt
	mkdir -p build && touch $@

# BENCHES AT ONE CORNER
dco div tdc: deps
	signoff sim signoff/yelka.toml $@ --corner $(CORNER)

# The whole transistor settling run, outside CI.
loop: deps
	LOOP_FULL=1 signoff sim signoff/yelka.toml loop --corner $(CORNER)

# The two runs that stand for the closed loop in CI.
loop-ci: deps
	signoff sim signoff/yelka.toml loop --corner $(CORNER)

# TESTS
# pytest runs beside the signoff runs, which leave cores idle while their longest benches finish.
test: deps
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests; pytest_status=$$?; \
	echo "== pytest"; cat build/pytest.log; \
	[ $$status -eq 0 ] && [ $$pytest_status -eq 0 ]

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: deps layout
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		name=$$(basename $$config .toml); \
		signoff run $$config -j $(JOBS); status=$$?; \
		if grep -q '^command' $$config; then $(PYTHON) -m yelka.cpu build/signoff/$$name/spec || status=1; fi; \
		[ $$status -eq 0 ] || exit $$status; \
	done

# LOGIC AROUND THE MODEL
cocotb: deps
	signoff sim signoff/yelka.toml logic --out build/logic

# DCO CORE LAYOUT
layout:
	layout/make.sh

# NOT BUILT YET
budget datasheet:
	@echo "make $@: not built yet, see signoff/pending" >&2; exit 1
