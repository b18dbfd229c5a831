# alginjectclock runs, sweeps and plots. CORNER picks the corner of a single bench run.

CONFIG  ?= signoff/alginjectclock.toml
CORNER  ?= tt
SIM      = signoff sim $(CONFIG)
PYTHON  ?= python3

.PHONY: all build test test-python test-rtl test-rtl-reset test-rtl-balance test-rtl-sequence test-rtl-calibration test-rtl-yosys cosim-smoke rtl loop loop-whole logic ring inject divider detector clkbuf slice dr1 plots tuning tuning-crossings supply supply-crossing mismatch signoff clean model model-params

all: build test

# BUILD
build: rtl

# RTL
# Run from the repository root. The cosim image is rebuilt when a source changes, not when a
# preset macro changes, so pass new presets with "make -B build/rtl/ilcm_cosim.vvp".
IVERILOG      ?= iverilog
VVP           ?= vvp
YOSYS         ?= yosys
NGSPICE       ?= ngspice
RTL_FLAGS      = -g2012 -Wall -Wno-timescale
COARSE_PRESET ?= 32
FINE_PRESET   ?= 512
RATIO         ?= 16

rtl: build/rtl/ilcm_cosim.vvp

# The wrapper comes first so that its timescale also covers ilcm_ctrl.
build/rtl/ilcm_cosim.vvp: benches/ilcm_cosim.sv rtl/ilcm_ctrl.sv
	mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -DCOARSE_PRESET=$(COARSE_PRESET) -DFINE_PRESET=$(FINE_PRESET) \
	    -DRATIO=$(RATIO) -o $@ $^

build/rtl/tb_%.vvp: tests/rtl/tb_%.sv rtl/ilcm_ctrl.sv tests/rtl/testbench_tasks.svh
	mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -I tests/rtl -o $@ $(filter %.sv,$^)

# RTL TESTS
# A test passes only on a zero exit, its own PASS line and no FAIL line.
test-rtl: test-rtl-reset test-rtl-sequence test-rtl-calibration test-rtl-balance test-rtl-yosys

test-rtl-reset test-rtl-sequence test-rtl-calibration: test-rtl-%: build/rtl/tb_%.vvp
	$(VVP) -n $< > build/rtl/tb_$*.log 2>&1; status=$$?; cat build/rtl/tb_$*.log; \
	    test $$status -eq 0 && grep -q '^PASS tb_$*:' build/rtl/tb_$*.log \
	    && ! grep -q '^FAIL' build/rtl/tb_$*.log

# The loop bench's staircase controller, against a linear plant.
build/rtl/tb_balance_search.vvp: tests/rtl/tb_balance_search.sv benches/balance_search.sv
	mkdir -p $(@D)
	$(IVERILOG) $(RTL_FLAGS) -DFINE_START=500 -DSTEP_LSB=17 -o $@ benches/balance_search.sv $<

test-rtl-balance: build/rtl/tb_balance_search.vvp
	$(VVP) -n $< > build/rtl/tb_balance_search.log 2>&1; status=$$?; cat build/rtl/tb_balance_search.log; \
	    test $$status -eq 0 && grep -q '^PASS tb_balance_search:' build/rtl/tb_balance_search.log \
	    && ! grep -q '^FAIL' build/rtl/tb_balance_search.log

# Yosys lint: any warning, latch or undriven output fails, as do a missing yosys and a log
# without its normal end.
test-rtl-yosys: rtl/ilcm_ctrl.sv tests/rtl/yosys_check.py
	mkdir -p build/rtl
	$(PYTHON) tests/rtl/yosys_check.py rtl/ilcm_ctrl.sv --top ilcm_ctrl --yosys $(YOSYS) \
	    --log build/rtl/yosys.log --netlist build/rtl/ilcm_ctrl_yosys.json > build/rtl/yosys_check.log 2>&1; \
	    status=$$?; cat build/rtl/yosys_check.log; \
	    test $$status -eq 0 && grep -q '^PASS yosys_check:' build/rtl/yosys_check.log \
	    && ! grep -q '^FAIL' build/rtl/yosys_check.log

# ngspice exits with 0 even when d_cosim cannot load the image (it only warns about
# mismatched port counts), so the log is checked for that warning and for the verdict.
cosim-smoke: build/rtl/ilcm_cosim.vvp
	$(NGSPICE) -b benches/cosim_smoke.sp > build/rtl/cosim_smoke.log 2>&1; status=$$?; \
	    grep -E '^[a-z_0-9]+ = ' build/rtl/cosim_smoke.log; \
	    test $$status -eq 0 && ! grep -q 'mismatched XSPICE' build/rtl/cosim_smoke.log \
	    && grep -q '^smoke_pass = 1\.0' build/rtl/cosim_smoke.log

# TESTS
test: test-python test-rtl cosim-smoke

test-python:
	$(PYTHON) -m pytest -q tests

# BENCHES, ONE CORNER
loop:
	$(SIM) loop --corner $(CORNER)

ring inject divider detector clkbuf supply:
	$(SIM) $@ --corner $(CORNER)

# LOOP MODEL AT ONE CORNER
# model-params keeps the corner's fitted parameters for the logic bench in tests/cases, even when the
# bench fails later for want of the model's figures, and then returns the bench's own status. Each corner
# has its own folder, so corners can run side by side.
MODEL_OUT = build/model-params/$(CORNER)

model:
	$(SIM) model --corner $(CORNER)

model-params:
	$(SIM) model --corner $(CORNER) --out $(MODEL_OUT); status=$$?; \
	    $(PYTHON) benches/keep_params.py $(MODEL_OUT)/spec/model/$(CORNER)/model_params.json \
	        tests/cases/model_params_$(CORNER).json "make model-params CORNER=$(CORNER)" && exit $$status

# LOGIC BENCH, NO CORNERS
logic:
	$(SIM) logic

# RUN TIME OF A 1 NS SLICE OF THE LOOP DECK
slice:
	LOOP_SLICE_NS=1 $(SIM) loop --corner $(CORNER)

# WHOLE TRANSISTOR LOOP AT ONE CORNER
# 700 ns of the whole core at about 11 s of CPU a ns (make slice, tt) is over two hours, beyond the loop
# bench's 110-minute time-out, so signoff only writes the deck
# from the bench's presets and ngspice runs it here. signoff's own verdict is ignored because the rows
# of the loop bench have no figures in this mode; the deck and the log are checked instead.
WHOLE_NS  ?= 700
WHOLE_OUT  = build/loop-whole/$(CORNER)

loop-whole:
	-LOOP_WHOLE_NS=$(WHOLE_NS) $(SIM) loop --corner $(CORNER) --out $(WHOLE_OUT)
	deck=$$(find $(WHOLE_OUT) -name whole.sp | head -1); test -n "$$deck" || { echo "no whole loop deck"; exit 1; }; \
	    whole=$$(dirname $$deck); (cd $$whole && $(NGSPICE) -b whole.sp > whole.log 2>&1); \
	    $(PYTHON) benches/loop.py --read-whole $$whole

# DESIGN REVIEW DR1: START PHASES, RESULTS RECORDED IN doc/dr1_runs.csv
dr1:
	$(PYTHON) benches/dr1.py --config $(CONFIG) --corner $(CORNER) --out doc/dr1_runs.csv

# PLOTS, FROM THE LAST LOOP RUN AT TT
plots:
	$(PYTHON) benches/plot_lock.py --wave build/signoff/alginjectclock.sim.loop/spec/loop/tt/settle/settle.txt --out doc/lock_transient.png

# TUNING CURVES AT TT, SS AND FF
# TUNING_JOBS corners run side by side. tuning-crossings gives the ring's supply sensitivity alone at the
# slow and cold and the fast and hot crossings, each in its own folder.
TUNING_JOBS ?= 1
TUNING_RUN   = build/signoff/alginjectclock.sim.tuning/spec/tuning

tuning:
	$(SIM) tuning --corner tt,ss,ff -j $(TUNING_JOBS)
	$(PYTHON) benches/plot_tuning.py --runs $(TUNING_RUN) --corners tt,ss,ff --png doc/tuning_curves.png \
	    --csv doc/tuning_curves.csv

tuning-crossings:
	TUNING_SUPPLY_ONLY=1 $(SIM) tuning --corner ss --at temp=-40 --at vdd=0.665 --out build/tuning-crossings/ss_cold
	TUNING_SUPPLY_ONLY=1 $(SIM) tuning --corner ff --at temp=125 --at vdd=0.665 --out build/tuning-crossings/ff_hot

# SUPPLY BENCH AT THE SLOW AND COLD CROSSING
# Outside CI. The record is written whatever the bench's verdict, and fails only when the run's header
# does not carry the crossing's temperature and supply.
SUPPLY_CROSSING = build/supply-crossing

supply-crossing:
	rm -rf $(SUPPLY_CROSSING) $(SUPPLY_CROSSING).log
	$(SIM) supply --corner ss --at temp=-40 --at vdd=0.665 --out $(SUPPLY_CROSSING) > $(SUPPLY_CROSSING).log 2>&1; \
	    status=$$?; cat $(SUPPLY_CROSSING).log; \
	    $(PYTHON) benches/supply.py --record $(SUPPLY_CROSSING) doc/supply_crossing.txt $$status -40 0.665 && exit $$status

# FINE-STEP MISMATCH, 32 SEEDS AT TT, SS AND FF
# The corners run one after another, each with the bench's own two ngspice runs at a time, about an hour
# a corner. doc/mismatch.rst is written from whatever ran, so a failed corner shows there and fails the target.
MISMATCH_SEEDS ?= 32
MISMATCH_OUT    = build/mismatch

mismatch:
	MISMATCH_SEEDS=$(MISMATCH_SEEDS) $(SIM) ring_mismatch --corner tt,ss,ff -j 1 --out $(MISMATCH_OUT); status=$$?; \
	    $(PYTHON) benches/mismatch_doc.py $(MISMATCH_OUT) --out doc/mismatch.rst && exit $$status

# SIGN-OFF
signoff:
	signoff run $(CONFIG)

clean:
	rm -rf build
