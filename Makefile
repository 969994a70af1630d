PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
CONFIG := signoff/bioisolink.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

include Makefile.logic

.PHONY: all deps gmid stimulus eye layout layout-plot plots selftest-mismatch model-prbs selftest-coverage noise-budget test pytest signoff clean

all: logic stimulus

deps:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

gmid:
	$(PYTHON) -m bioisolink.sweep --out build/gmid

build/prbs/prbs7.inc: bioisolink/prbs.py
	mkdir -p build/prbs
	$(PYTHON) -m bioisolink.prbs --out $@

stimulus: build/prbs/prbs7.inc
	cp $< benches/prbs7.inc

eye: deps build/prbs/prbs7.inc layout
	$(SIGNOFF) sim $(CONFIG) prbs --corner tt
	$(PYTHON) -m bioisolink.plot eye build/signoff/bioisolink.sim.prbs/spec/prbs/tt/prbs.txt \
		--stimulus benches/prbs7.inc --vdd 1.8 --out doc/plots/eye_tt.png

layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && $(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) ../../layout/amp_core.tcl \
		</dev/null >magic.log 2>&1 || { tail -n 20 magic.log; exit 1; }

layout-plot: layout
	for cell in mirror_stage rgc_input; do \
		$(KLAYOUT) -zz -r layout/plot.py -rd gds=build/layout/$$cell.gds \
			-rd png=doc/plots/$${cell}_layout.png || exit 1; \
	done

# datasheet curves from the sign-off run that `make test` leaves in build/signoff/bioisolink
plots: layout-plot
	$(PYTHON) -m bioisolink.plot curves build/signoff/bioisolink/spec --out doc/plots
	$(PYTHON) -m bioisolink.plot eye build/signoff/bioisolink/spec/prbs/tt/prbs.txt \
		--stimulus benches/prbs7.inc --vdd 1.8 --out doc/plots/eye_tt.png

MISMATCH := runs/selftest_mismatch/selftest_mismatch.toml
MISMATCH_RUN := $(SIGNOFF) sim --out build/selftest_mismatch $(MISMATCH) selftest
MISMATCH_CORNERS := fast_hot ff_high_rc ss_low_rc

# a failing sample makes signoff exit non-zero, and the records must still be written
selftest-mismatch: deps layout
	-$(MISMATCH_RUN) > build/selftest_mismatch.log 2>&1
	for corner in $(MISMATCH_CORNERS); do \
		$(PYTHON) -m bioisolink.samples build/selftest_mismatch/spec/values.csv --corner $$corner --samples 40 \
			--row selftest --min 1 --command "make selftest-mismatch ($(MISMATCH_RUN))" \
			> build/selftest_mismatch_$$corner.txt || exit 1; \
		cp build/selftest_mismatch_$$corner.txt runs/selftest_mismatch/$$corner.txt; \
	done

MODEL_PRBS_RUN := $(SIGNOFF) sim --out build/model_prbs runs/model_prbs/model_prbs.toml model_prbs

# the record is kept whether the rows are met or not
model-prbs: deps layout
	-$(MODEL_PRBS_RUN) > build/model_prbs.log 2>&1
	{ echo "make model-prbs ($(MODEL_PRBS_RUN))"; echo; cat build/model_prbs.log; } > runs/model_prbs/results.txt

COVERAGE_RUN := $(SIGNOFF) run -v runs/selftest_coverage/coverage.toml

# a fault that goes uncaught fails the verdict, and the record is kept either way
selftest-coverage: deps layout
	-$(COVERAGE_RUN) > build/selftest_coverage.log 2>&1
	{ echo "make selftest-coverage ($(COVERAGE_RUN))"; echo; cat build/selftest_coverage.log; } \
		> runs/selftest_coverage/results.txt

NOISE_RUN := $(SIGNOFF) sim --out build/noise_budget runs/noise_budget/noise_budget.toml noise_budget
NOISE_CORNERS := tt slow_cold fast_hot fast_hot_low_supply ss_low_rc ff_high_rc slow_hot_low_supply

# noise by block at every corner and crossing, a corner without its budget fails the target
noise-budget: deps layout
	-$(NOISE_RUN) > build/noise_budget.log 2>&1
	{ echo "make noise-budget ($(NOISE_RUN))"; echo; \
	for corner in $(NOISE_CORNERS); do \
		echo "$$corner"; cat build/noise_budget/spec/noise_budget/$$corner/budget.txt || exit 1; echo; \
	done; } > build/noise_budget.txt
	cp build/noise_budget.txt runs/noise_budget/after.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the short ones use the cores that the receiver's last runs leave idle.
# Each log is printed when every run has ended.
signoff: build/logic/rx_logic.spice build/prbs/prbs7.inc layout
	@pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/signoff.$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	wait $$pids; \
	status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff.$$(basename $$config .toml).log; \
		cat $$log; \
		tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "--- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

# The Python tests run in the background beside the sign-off. A make -j would hand its job server to the stock
# flow's make, which then breaks its own build order.
test: deps
	@mkdir -p build
	@$(PYTHON) -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; signoff=$$?; \
	wait $$tests; passed=$$?; \
	echo "--- pytest"; cat build/pytest.log; \
	[ $$passed -eq 0 ] && [ $$signoff -eq 0 ]

clean:
	rm -rf build
