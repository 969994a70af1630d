PYTHON ?= python3
SIGNOFF ?= signoff
MAGIC ?= magic
KLAYOUT ?= klayout
CONFIG := signoff/bioisolink.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

include Makefile.seq

.PHONY: all deps gmid stimulus eye layout layout-plot test pytest signoff clean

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

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: build/seq/selftest_seq.spice build/prbs/prbs7.inc layout
	@status=0; \
	for config in $(CONFIGS); do \
		log=build/signoff.$$(basename $$config .toml).log; \
		$(SIGNOFF) run $$config | tee $$log; \
		tail -n 1 $$log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || status=1; \
	done; \
	echo "--- signoff/pending"; \
	cat signoff/pending; \
	exit $$status

test: pytest signoff

clean:
	rm -rf build
