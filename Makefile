# ZEBIN input path
#   make          the main job: the whole circuit at the typical corner (the scan bench), its figures
#   make test     what CI runs: the project's own tests, then `signoff run` on each configuration,
#                 then the pending list
#   make rtl      the co-simulation model of the control logic (Icarus), which the scan bench loads
#   make lint-rtl the control logic through Yosys, failing on any latch
#   make ctrl     the control logic's Icarus benches: ctrl_bench (around the model) and ctrl_reset
#   make flow     the control logic through the kit's stock OpenROAD flow (build/flow, about 1 min on 2 cores)
#   make layout   the drawn input stage (build/gds/zebin_core.gds) and its picture
#   make rules    the project's own LU.b and wide-metal spacing check on that GDS
#   make corners  one run of every bench at every corner outside CI (records in build/)
#   make crossings each block's shortest bench at the crossing corners, outside CI (doc/crossings.md)
#   make model-linearity, make model-spectrum  the model's long records (doc/model_records.md)
#   make thd-mismatch  the model's THD over 10 mismatch samples at tt (doc/model_records.md)
#   make op       each signal-path device's margin to saturation, three corners and common modes
#   make curves   the datasheet's curves: bench runs into build/curves/, then doc/curve_*.png (outside CI)
#   make plots    the same pictures again from the runs already in build/curves/
# Tools: signoff (the project's sign-off, installed on the machine), ngspice 45, Icarus Verilog,
# Yosys, KLayout with its Python module.

SIGNOFF ?= signoff
CONFIG  := signoff/zebin.toml
CONFIGS := signoff/zebin.toml signoff/zebin_schematic.toml signoff/zebin_core.toml
PYTHON  ?= python3
KLAYOUT_PY ?= $(or $(PYTHON_EXE),$(PYTHON))
PDK_ROOT ?= /opt/pdk
export TMPDIR ?= /tmp

# Every target that simulates signoff/zebin.toml needs the drawn core's GDS: its rows simulate the
# extracted core.
GDS := build/gds/zebin_core.gds
WELLS := build/wells/zebin_core.spice
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

BENCHES := scan offset handover gm settle pm leak idd startup vcore_off hbm_pos hbm_neg xtalk

.PHONY: all scan rtl lint-rtl ctrl flow layout caps rules test own-tests corners crossings curves curve-runs plots model-linearity model-spectrum thd-mismatch op clean

all: scan

rtl: build/cosim/scan_cosim.vvp

build/cosim/scan_cosim.vvp: rtl/zebin_ctrl.sv benches/scan_seq.sv benches/scan_cosim.sv scripts/build_cosim.sh
	sh scripts/build_cosim.sh

scan: rtl $(WELLS)
	$(SIGNOFF) sim $(CONFIG) scan --corner tt

lint-rtl:
	sh scripts/lint_rtl.sh

ctrl:
	sh scripts/ctrl_sim.sh ctrl_bench
	sh scripts/ctrl_sim.sh ctrl_reset

flow:
	sh flow/flow.sh build/flow

$(GDS): layout/zebin_core.py design/zebin_core.sp
	$(KLAYOUT_RUN) layout/zebin_core.py

# The drawn core's netlist for every run: Magic's extraction with the n-wells' junctions added by
# scripts/wells.py (signoff/zebin.toml and zebin_core.toml name it). layout/magic_extract.toml
# extracts: the signed-off configurations cannot before the completed netlist exists.
$(WELLS): $(GDS) scripts/wells.py layout/magic_extract.toml
	$(SIGNOFF) extract layout/magic_extract.toml zebin_core
	@mkdir -p build/wells
	$(KLAYOUT_PY) scripts/wells.py $(GDS) build/extracted/zebin_core.spice $@

# Print the wells' junctions and the matched nets' extracted capacitance, every time.
caps: $(GDS)
	$(SIGNOFF) extract layout/magic_extract.toml zebin_core
	@mkdir -p build/wells
	$(KLAYOUT_PY) scripts/wells.py $(GDS) build/extracted/zebin_core.spice $(WELLS)
	$(PYTHON) scripts/matched_caps.py build/extracted/zebin_core.spice

layout:
	$(KLAYOUT_RUN) layout/zebin_core.py -rd png=doc/zebin_core_layout.png

# The GDS is no prerequisite: a missing file reaches the script, which fails with exit 2.
rules:
	$(KLAYOUT_PY) scripts/rules.py build/gds/zebin_core.gds zebin_core

own-tests: lint-rtl rtl
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'
	$(PYTHON) tests/run_tests.py

# signoff's verdict is the last line of each run: only SIGNOFF PASS is signed off. The pending list
# (signoff/pending) is printed after them, whatever the verdicts.
test: rtl layout caps own-tests rules
	@status=0; \
	for c in $(CONFIGS); do \
	  n=$$(basename $$c .toml); start=$$(date +%s); \
	  echo "---- signoff run $$c ----"; \
	  $(SIGNOFF) run $$c || status=1; \
	  echo "signoff run $$c took $$(( $$(date +%s) - start )) s"; \
	  $(PYTHON) scripts/bench_times.py build/signoff/$$n || status=1; \
	done; \
	echo "---- signoff/pending: rows not met and parts not built yet ----"; \
	cat signoff/pending; \
	exit $$status

corners: rtl $(WELLS)
	@for b in $(BENCHES); do for c in tt ss_3v0_m40 ff_3v6_85; do \
	  $(SIGNOFF) sim $(CONFIG) $$b --corner $$c --out build/corners/$$b.$$c; done; done

# The crossings of the specification's ranges, once outside CI (about 25 min on 2 cores)
CROSSINGS_JOBS ?= 2
crossings: rtl $(WELLS)
	$(PYTHON) scripts/crossings.py -j $(CROSSINGS_JOBS)

# The model's long records (doc/model_records.md): the thd bench fits the model at one corner,
# then the record runs on its parameters.
MODEL_CORNER ?= tt
model-linearity: $(WELLS)
	$(SIGNOFF) sim $(CONFIG) thd --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)
	$(PYTHON) model/records.py linearity build/model/$(MODEL_CORNER)/spec/thd/$(MODEL_CORNER)

model-spectrum: $(WELLS)
	$(SIGNOFF) sim $(CONFIG) thd --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)
	$(PYTHON) model/records.py spectrum build/model/$(MODEL_CORNER)/spec/thd/$(MODEL_CORNER)

# THD over mismatch: the thd bench at tt on 10 fixed-seed samples, each sample's model fitted from its own
# block runs, then one table (doc/model_records.md). A failed sample is listed and fails the target.
MM_JOBS ?= 2
thd-mismatch: $(WELLS)
	$(SIGNOFF) sim $(CONFIG) thd --corner tt --samples 10 -j $(MM_JOBS) --out build/thd_mismatch
	$(PYTHON) model/records.py mismatch build/thd_mismatch/spec/thd

# The operating-point record: every signal-path device's margin to saturation at the three corners and
# common modes (schematic, so that device names stay), outside CI.
op: $(WELLS)
	$(SIGNOFF) sim records/op.toml op --corner tt,ss_3v0_m40,ff_3v6_85 --schematic -j 3 --out build/op

# The datasheet's curves: the benches' runs into build/curves/, then doc/*.png by scripts/curves.py
# (about 11 min on 2 cores). matplotlib comes from PyPI into a virtual environment under build/.
CURVE_CORNERS := tt,ss_3v0_m40,ff_3v6_85
VENV := build/venv

curves: curve-runs $(VENV)/bin/python
	$(VENV)/bin/python scripts/curves.py build/curves doc

plots: $(VENV)/bin/python
	$(VENV)/bin/python scripts/curves.py build/curves doc

curve-runs: $(WELLS)
	$(SIGNOFF) sim $(CONFIG) gm --corner $(CURVE_CORNERS) --samples 0 -j 2 --out build/curves/gm
	$(SIGNOFF) sim $(CONFIG) settle --corner $(CURVE_CORNERS) --samples 0 -j 2 --out build/curves/settle
	$(SIGNOFF) sim $(CONFIG) pm --corner $(CURVE_CORNERS) -j 2 --out build/curves/pm
	$(SIGNOFF) sim $(CONFIG) leak --corner ff_3v6_85 -j 1 --out build/curves/leak
	$(SIGNOFF) sim $(CONFIG) offset --corner tt --samples 30 -j 2 --out build/curves/offset
	@# signoff sim exits 1 when a row misses its limit: noise is unmet (signoff/pending). The curves
	@# script reads every run's files and figures, and fails on any that is missing.
	$(SIGNOFF) sim $(CONFIG) noise --corner $(CURVE_CORNERS) -j 2 --out build/curves/noise || [ $$? -eq 1 ]
	$(SIGNOFF) sim $(CONFIG) psrr --corner $(CURVE_CORNERS) -j 2 --out build/curves/psrr

$(VENV)/bin/python:
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install matplotlib==3.11.2

clean:
	rm -rf build
