PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/bioisolink.toml

include Makefile.seq

.PHONY: all deps gmid stimulus eye selftest-mismatch test pytest signoff clean

all: seq stimulus

deps:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore -r requirements.txt

gmid:
	$(PYTHON) -m bioisolink.sweep --out build/gmid

build/prbs/prbs7.inc: bioisolink/prbs.py
	mkdir -p build/prbs
	$(PYTHON) -m bioisolink.prbs --out $@

stimulus: build/prbs/prbs7.inc
	cp $< benches/prbs7.inc

eye: deps build/prbs/prbs7.inc
	$(SIGNOFF) sim $(CONFIG) prbs --corner tt
	$(PYTHON) -m bioisolink.plot eye build/signoff/bioisolink.sim.prbs/spec/prbs/tt/prbs.txt \
		--stimulus benches/prbs7.inc --vdd 1.8 --out doc/plots/eye_tt.png

MISMATCH := runs/selftest_mismatch/fast_hot.toml
MISMATCH_RUN := $(SIGNOFF) sim -j 3 --out build/selftest_mismatch $(MISMATCH) selftest

# a failing sample makes signoff exit non-zero, and the record must still be written
selftest-mismatch: deps
	-$(MISMATCH_RUN) > build/selftest_mismatch.log 2>&1
	$(PYTHON) -m bioisolink.samples build/selftest_mismatch/spec/values.csv --corner fast_hot --samples 40 \
		--row selftest --min 1 --command "make selftest-mismatch ($(MISMATCH_RUN))" > build/selftest_mismatch.txt
	cp build/selftest_mismatch.txt runs/selftest_mismatch/fast_hot.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: build/seq/selftest_seq.spice build/prbs/prbs7.inc
	$(SIGNOFF) run $(CONFIG) | tee build/signoff.log
	@echo "--- signoff/pending"
	@cat signoff/pending
	@tail -n 1 build/signoff.log | grep -q '^SIGNOFF \(PASS\|OPEN\)'

test: pytest signoff

clean:
	rm -rf build
