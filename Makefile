BASE_PY ?= /usr/bin/python3
PY      := build/venv/bin/python
CONFIG  := signoff/nowvane.toml
SIGNOFF_LOG := build/signoff.log
CORE_CONFIG := signoff/fvc_core.toml
CORE_LOG := build/signoff_fvc_core.log
EXTRACTED := NOWVANE_EXTRACTED=fvc_core=build/signoff/nowvane.sim.fvc/netlists/fvc_core.spice

PDK_ROOT ?= /opt/pdk
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: setup loop test kat signoff behavioural plots logic synth flow extract cases d1 d12 wake crossings clean layout

setup: $(PY)
$(PY): requirements.txt
	$(BASE_PY) -m venv build/venv
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $(PY)

# The typical closed loop at 27 C, on the extracted FVC core: block benches, the codes for tt, then
# the whole transistor deck; signoff prints each row's figure (not a sign-off).
loop: setup layout
	signoff sim $(CONFIG) loop --corner tt --at temp=27

# The first step of the design: every block ideal, locking at 64 MHz from V_CNTRL = VPRE.
behavioural: setup layout
	$(PY) scripts/spice_run.py benches/loop_behavioural.sp --corner tt

kat: setup
	$(PY) -m pytest -q

# The sign-off, whole: the drawn FVC core alone, in the background, beside the IP. Each verdict is
# the last line of its log; OPEN means every miss is listed in signoff/pending.
signoff: setup layout
	signoff run $(CORE_CONFIG) > $(CORE_LOG) 2>&1 & core=$$!; \
	signoff run $(CONFIG) 2>&1 | tee $(SIGNOFF_LOG); \
	wait $$core || true
	@cat $(CORE_LOG)
	@tail -n 1 $(CORE_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "fvc_core sign-off verdict is not PASS or OPEN"; exit 1; }
	@tail -n 1 $(SIGNOFF_LOG) | grep -Eq '^SIGNOFF (PASS|OPEN)' || { echo "sign-off verdict is not PASS or OPEN"; exit 1; }

test: kat signoff

# doc/plots/: the ring's tuning curves (ring bench at tt), the lock transient of a tt loop at 27 C
# whose step runs 6 us, long enough to settle, on the extracted core, and the phase noise by source
# of the last `signoff sim signoff/nowvane.toml model --corner tt`
plots: extract
	$(PY) scripts/plots.py tuning
	$(EXTRACTED) $(PY) scripts/bench.py loop --corner tt --t-after-us 6 --dir build/runs/lock_plot
	$(PY) scripts/plots.py lock build/runs/lock_plot
	$(PY) scripts/plots.py phase

# The drawn FVC core as the sign-off extracts it (its fvc bench at tt), for the standalone runs below
extract: setup layout
	signoff sim $(CONFIG) fvc --corner tt

# tests/cases/model_*.json: block measurements at each corner on the extracted core, fitted by the loop
# model (6 to 10 minutes a corner)
cases: extract
	$(EXTRACTED) $(PY) scripts/model_cases.py --corner tt
	$(EXTRACTED) $(PY) scripts/model_cases.py --corner ss
	$(EXTRACTED) $(PY) scripts/model_cases.py --corner ff

# Block benches at the crossings of the ranges, on the extracted core (doc/crossings.md)
crossings: extract
	$(EXTRACTED) $(PY) scripts/crossings.py

# The logic: reset test, then every case at tt, ss and ff, closed around the model.
logic: setup
	$(PY) scripts/logic_bench.py bench

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang rtl/*.sv --top nowvane_ctrl; synth -top nowvane_ctrl; check -assert; stat"
	@! grep -Eq '_DLATCH_|[$$]dlatch' build/synth/yosys.log || { echo "latch in nowvane_ctrl"; exit 1; }
	@grep -E '^ +[0-9]+ +cells$$' build/synth/yosys.log | tail -n 1

# The logic to GDS in build/flow/, timed at the slow and fast corners with 5% derates (NUM_CORES, 3 by default)
flow:
	python3 flow/run.py

clean:
	rm -rf build

# Finding D1: four closed loops at tt, 125 C, one band either side of calibration's, on the extracted
# core (doc/d1.md)
d1: extract
	$(EXTRACTED) $(PY) scripts/bench.py d1

# Finding D12: the trimmed R_N's slope at the trim's C_S and V_CNTRL against the final codes, at ss,
# 0 and 85 C, on the model point of the last sign-off run (about 15 minutes on 2 cores)
d12: setup
	$(PY) scripts/tc_order.py --corner ss --model build/signoff/nowvane/spec/model/ss --workers 2

# Finding D9: the short wake on transistors at tt, the loop started 53.4 mV below its lock voltage,
# the droop of seven reference cycles at 250 mV/ms, on the extracted core
wake: extract
	$(EXTRACTED) $(PY) scripts/bench.py loop --corner tt --start-droop-mv 53.4 --dir build/runs/wake_tt

# The drawn FVC core: the kit's PCells placed and wired by a klayout.db script, then a picture of it
layout:
	mkdir -p build/layout
	$(KLAYOUT) -r layout/fvc_core.py
	$(KLAYOUT) -r layout/plot.py
