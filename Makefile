# ZEBIN: the input path of a 3.3 V microcontroller's 12-bit ADC on IHP SG13G2.
#   make          the main job: the whole circuit at the typical corner (the scan bench), its figures
#   make test     what CI runs: the project's own tests, then `signoff run` whole, then the pending list
#   make rtl      the co-simulation model of the control logic (Icarus), which the scan bench loads
#   make lint-rtl the control logic through Yosys, failing on any latch
#   make corners  one run of every bench at every corner outside CI (records in build/signoff)
# Tools: signoff (the project's sign-off, installed on the machine), ngspice 45, Icarus Verilog, Yosys.

SIGNOFF ?= signoff
CONFIG  := signoff/zebin.toml
PYTHON  ?= python3
export TMPDIR ?= /tmp

BENCHES := scan offset gm settle pm leak idd startup vcore_off hbm_pos hbm_neg xtalk

.PHONY: all scan rtl lint-rtl test own-tests signoff pending corners clean

all: scan

rtl: build/cosim/scan_cosim.vvp

build/cosim/scan_cosim.vvp: rtl/zebin_ctrl.sv benches/scan_seq.sv benches/scan_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

scan: rtl
	$(SIGNOFF) sim $(CONFIG) scan --corner tt

lint-rtl:
	sh scripts/lint_rtl.sh

own-tests: lint-rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(PYTHON) tests/run_tests.py

# signoff's verdict is the last line of its output: only SIGNOFF PASS is signed off. The pending
# list (signoff/pending) is printed after it, whatever the verdict.
test: rtl own-tests
	@start=$$(date +%s); \
	$(SIGNOFF) run $(CONFIG); status=$$?; \
	echo "signoff run took $$(( $$(date +%s) - start )) s"; \
	$(PYTHON) scripts/bench_times.py build/signoff/zebin || status=1; \
	echo "---- signoff/pending: rows not met and parts not built yet ----"; \
	cat signoff/pending; \
	exit $$status

corners: rtl
	@for b in $(BENCHES); do for c in tt ss_3v0_m40 ff_3v6_85; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c; done; done

clean:
	rm -rf build
