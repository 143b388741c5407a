PYTHON := /usr/bin/python3
CONFIG := signoff/goasc.toml
CORNER ?= tt

# The kit's Python with the klayout module.
PYTHON_EXE ?= /opt/eda/bin/python3

.PHONY: all setup rtl gds layout test loop model ring pfdcp duty divider cp_enable vwin_offset gate_start logic reset flow noise signoff crossings plots clean loop_check_tolerances loop_full ring_hold

all: rtl

setup:
	bash scripts/setup.sh

# LOGIC
rtl: build/rtl/divider_model.vvp
	bash scripts/build_rtl.sh

# The settling run's divider model shares one Icarus image with the logic.
build/rtl/divider_model.vvp: model/behavioural/divider_model.sv rtl/cosim/goasc_fb_cosim.sv $(wildcard rtl/*.sv)
	mkdir -p build/rtl
	iverilog -g2012 -Wall -Wno-timescale -s divider_model -o $@ $^

# LAYOUT
# gds draws the ring from the kit's cells; layout also extracts it and writes the netlist with
# each transistor's fingers as one device. build/layout/ and build/extracted/ are never committed.
gds:
	$(PYTHON_EXE) layout/ring.py

layout: gds
	signoff extract signoff/ring.toml ring
	$(PYTHON) scripts/merge_fingers.py build/extracted/ring.spice build/extracted/ring_fingers.spice

# TESTS
test: rtl
	$(PYTHON) -m pytest -q tests

# BENCHES AT ONE CORNER
loop model ring pfdcp duty divider cp_enable vwin_offset gate_start logic reset: rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# CHECK TOLERANCES
# One-off run at tt outside CI: preset and settling run once, then the ten transistor cycles
# from the same settled state at the default and at the pump's tolerances, two processes in
# parallel (the tight one takes over two CPU-hours). doc/crossings.md records the result.
loop_check_tolerances: rtl layout
	mkdir -p build
	$(PYTHON) scripts/loop_bench.py --check-tolerances --corner tt > build/loop_check_tolerances.log 2>&1; \
		status=$$?; cat build/loop_check_tolerances.log; exit $$status

# FULL TRANSISTOR LOOP
# One-off run outside CI at LOOP_FULL_CORNER: the whole core on transistors with the extracted
# ring and the logic in d_cosim, from the loop bench's preset, started as the transistor check
# starts and then given the 2 ns phase error at 19.9 with the spread on. Once the lock rule holds
# on a checkpoint of its waves it runs one slow time constant more and is judged again, and it
# stops there or at LOOP_FULL_NS after the first reference edge.
# The judgement and the CPU time go to build/loop_full/<corner>/result.txt. One thread a run,
# so the three corners can run side by side.
LOOP_FULL_NS ?= 4000
LOOP_FULL_CORNER ?= tt
loop_full: rtl layout
	mkdir -p build/loop_full
	$(PYTHON) scripts/loop_full.py --corner $(LOOP_FULL_CORNER) --span-ns $(LOOP_FULL_NS)

# RING HOLD
# One-off runs outside CI: the ring's frequency 30 ns and 10 us after its enable and after a
# band change (one code, 16 to 15, and the fold, 32 to 31) at ss and ff, four runs side by side
# with one thread each, about an hour. Each writes build/ring_hold/<corner>_<case>/result.txt.
ring_hold: layout
	mkdir -p build/ring_hold
	for corner in ss ff; do for case in code fold; do \
		$(PYTHON) scripts/ring_hold.py --corner $$corner --case $$case > build/ring_hold/$$corner-$$case.log 2>&1 & \
	done; done; status=0; for job in $$(jobs -p); do wait $$job || status=1; done; \
		cat build/ring_hold/*/result.txt; exit $$status

# LOGIC FLOW
# goasc_ctrl through the kit's OpenROAD flow, its timing at each corner and its power; everything
# it writes is under build/flow/ (flow/run.sh prints the figures).
flow:
	bash flow/run.sh

# NOISE BUDGET
# The model bench runs it at ss; this target runs it alone and redraws its plot.
noise: layout
	$(PYTHON) scripts/noise_budget.py --corner ss
	$(PYTHON) scripts/plot_phase_noise.py

# SIGN-OFF
signoff: rtl layout
	signoff run $(CONFIG)

# CROSSINGS
# Longer sweeps outside CI; doc/crossings.md records their figures.
crossings: rtl layout
	bash scripts/crossings.sh

# PLOTS
# Run after make ring and make loop; the PNGs in doc/ are made here.
plots:
	$(PYTHON_EXE) layout/ring.py --png doc/ring_layout.png
	$(PYTHON) scripts/plot_tuning.py
	$(PYTHON) scripts/plot_lock.py build/signoff/goasc.sim.loop/spec/loop/tt settle.txt \
		"tt settling run, ratio 19.9, spread on (oscillator fitted to the extracted ring)" \
		doc/lock_transient.png

clean:
	rm -rf build
