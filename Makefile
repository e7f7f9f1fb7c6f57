SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PYTHON ?= python3
export PYTHONPATH := $(CURDIR)
LOCK_POINT_TT ?= 4,0.3755
LOCK_POINT_SS ?= 1,0.3416
LOCK_POINT_FF ?= 7,0.3355

.PHONY: all sizing model cosim test signoff speed cpu margins plots check loop ring step-study handover clean \
	lint synth start-share-ring start-share-ring-ss start-share-ring-ff

all: sizing model cosim

# verilog-a of the behavioural loop; openvaf would otherwise tune for the build host's cpu
OPENVAF ?= openvaf
model: build/model/ring.osdi build/model/filter.osdi

build/model/%.osdi: model/%.va
	mkdir -p build/model
	$(OPENVAF) --target_cpu generic $< -o $@

sizing:
	$(PYTHON) sizing/tables.py

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/major.toml

# CPU of the fixed host-speed decks, run ahead of the sign-off while the machine is otherwise idle
speed:
	$(PYTHON) -m major.speed build/speed

# CPU of every bench point and fault of the last sign-off run, scaled by the host speed, and CI's
# predicted wall, whose rest is timed from MAJOR_CI_STARTED (.ci/run sets it, else make's start)
ifndef MAJOR_CI_STARTED
export MAJOR_CI_STARTED := $(shell date +%s)
endif
cpu:
	$(PYTHON) -m major.cpu build/signoff/major build/speed/speed.json doc/cpu.md

# every row's margin at wire 1 and wire 2 from the last sign-off run
margins:
	$(PYTHON) -m major.margins build/signoff/major signoff/major.toml doc/margins.md

# phase noise by source at the worst point of the jitter bench in a sign-off run
JITTER_RUN ?= build/signoff/major/spec/jitter
plots:
	$(PYTHON) -m major.plots $(JITTER_RUN) doc/plots/phase_noise_by_source.png

check: all speed test signoff cpu margins plots

# the last line of each wire setting's log every 30 s, while signoff runs the bench
LOOP_LOGS = build/signoff/major.sim.loop/spec/loop
loop:
	signoff sim signoff/major.toml loop --corner tt & sim=$$!; \
	for count in $$(seq 1 240); do \
	    sleep 30; kill -0 $$sim 2>/dev/null || break; \
	    for log in $(LOOP_LOGS)/*/command.log; do \
	        if [ -s $$log ]; then echo "$$(basename $$(dirname $$log)): $$(tail -n 1 $$log)"; fi; \
	    done; \
	done; \
	wait $$sim

ring:
	signoff sim signoff/major.toml ring

# the settling run at each of SETTLE_STEPS from one preparation, at tt and ss, wire 1 (about an
# hour of one core a corner, not in CI)
SETTLE_STEPS ?= 3e-12,5e-12
step-study: step-study-tt step-study-ss
step-study-%:
	mkdir -p build/step-study/$*
	MAJOR_CORNER=$* MAJOR_LOCK_POINT=$(LOCK_POINT_$(shell echo $* | tr a-z A-Z)) \
	MAJOR_SETTLE_STEPS=$(SETTLE_STEPS) SIGNOFF_DIR=$(CURDIR)/build/step-study/$* \
	$(PYTHON) -u benches/loop.py settle-study 2>&1 | tee build/step-study/$*/report.txt

# the ten-cycle pair and the settling run at each of RELTOLS from one preparation (about 80
# minutes of one core a corner for two tolerances, not in CI)
RELTOLS ?= 1e-4,1e-3
STUDY_DECKS ?= ten,settle
tolerance-study-%:
	mkdir -p build/tolerance-study/$*-wire$(WIRE)
	MAJOR_CORNER=$* MAJOR_WIRE=$(WIRE) MAJOR_RELTOLS=$(RELTOLS) MAJOR_STUDY_DECKS=$(STUDY_DECKS) \
	MAJOR_LOCK_POINT=$(LOCK_POINT_$(shell echo $* | tr a-z A-Z)) \
	SIGNOFF_DIR=$(CURDIR)/build/tolerance-study/$*-wire$(WIRE) \
	$(PYTHON) -u benches/loop.py tolerance-study 2>&1 | tee build/tolerance-study/$*-wire$(WIRE)/report.txt

# logic
RTL = rtl/major_ctrl.sv rtl/ctrl_sequencer.sv rtl/ctrl_window.sv rtl/ctrl_counter.sv

lint:
	verilator --lint-only -Wall --top-module major_ctrl $(RTL)
	verilator --lint-only -Wall --top-module major_ctrl_cosim rtl/major_ctrl_cosim.sv $(RTL)

synth:
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang $(RTL) --top major_ctrl; synth -top major_ctrl; check -assert; stat"

cosim: build/cosim/major_ctrl.so

build/cosim/major_ctrl.so: rtl/major_ctrl_cosim.sv $(RTL)
	$(PYTHON) -c "from major import logic; logic.build_cosim('build/cosim')"

# acquisition, handover and lock on transistors at tt, over 30 minutes of one core, so not in CI
handover:
	mkdir -p build/handover
	MAJOR_CORNER=tt MAJOR_LOCK_POINT=$(LOCK_POINT_TT) $(PYTHON) benches/loop.py handover 2>&1 \
	| tee build/handover/report.txt

# lock on transistors alone for as long as the loop equations need, 40 to 60 minutes of one core,
# so not in CI; WIRE=2 doubles the wire loads
WIRE ?= 1
lock-transistor-%:
	mkdir -p build/lock-transistor/$*-wire$(WIRE)
	MAJOR_LOCK_FORM=transistor MAJOR_CORNER=$* MAJOR_WIRE=$(WIRE) \
	MAJOR_LOCK_POINT=$(LOCK_POINT_$(shell echo $* | tr a-z A-Z)) \
	SIGNOFF_DIR=$(CURDIR)/build/lock-transistor/$*-wire$(WIRE) $(PYTHON) benches/loop.py 2>&1 \
	| tee build/lock-transistor/$*-wire$(WIRE)/report.txt

# the two ten-cycle runs alone, after the preparation, at each of START_SHIFT (fractions of 4 GHz
# by which the start moves), about 8 minutes of one core a shift at ss, not in CI
START_SHIFT ?= 0
ten-cycle-%:
	mkdir -p build/ten-cycle/$*-wire$(WIRE)
	MAJOR_CORNER=$* MAJOR_WIRE=$(WIRE) MAJOR_START_SHIFT=$(START_SHIFT) \
	MAJOR_LOCK_POINT=$(LOCK_POINT_$(shell echo $* | tr a-z A-Z)) \
	SIGNOFF_DIR=$(CURDIR)/build/ten-cycle/$*-wire$(WIRE) $(PYTHON) -u benches/loop.py ten 2>&1 \
	| tee build/ten-cycle/$*-wire$(WIRE)/report.txt

# the bias bench's start-up share again over the last 60 ns before the band search, with the ring
# oscillating and the loop filter in preset, at ss and at ff, both at 125 C, wire 1 (about 4
# minutes of one core a corner, not in CI)
start-share-ring: start-share-ring-ss start-share-ring-ff
start-share-ring-ss start-share-ring-ff: start-share-ring-%:
	mkdir -p build/start-share/$*
	MAJOR_CORNER=$* MAJOR_TEMP=125 MAJOR_WIRE=1 SIGNOFF_DIR=$(CURDIR)/build/start-share/$* \
	$(PYTHON) -u benches/start_share.py 2>&1 | tee build/start-share/$*/report.txt

# the shortest bench of each block at the four crossings of the corners, both wire settings, one
# bench after another, each run kept in build/crossings/CROSSING/BENCH because the next signoff sim
# of a bench empties its folder: about 80 minutes of two cores for all four, so not in CI, and
# about 25 more with CROSSING_BENCHES="spur phases"; make crossings then writes doc/crossings.md
CROSSINGS = ss-cold ff-hot-low ss-fast-passives ff-slow-passives
CROSSING_BENCHES ?= pfd bias ring model acquire
CROSSING_ss-cold = --corner ss --at temp=-40
CROSSING_ff-hot-low = --corner ff --at vdd=0.665 --at temp=125
CROSSING_ss-fast-passives = --corner ss --at rfac=0.8 --at cfac=0.8
CROSSING_ff-slow-passives = --corner ff --at rfac=1.2 --at cfac=1.2

.PHONY: crossings $(addprefix crossings-,$(CROSSINGS))
crossings: $(addprefix crossings-,$(CROSSINGS))
	$(PYTHON) -m major.crossings build/crossings doc/crossings.md

# a bench whose rows fail still has its run kept, and the next bench runs
$(addprefix crossings-,$(CROSSINGS)): crossings-%:
	for bench in $(CROSSING_BENCHES); do \
	    kept=build/crossings/$*/$$bench; \
	    command="signoff sim signoff/major.toml $$bench $(CROSSING_$*)"; \
	    $(PYTHON) -m major.crossings start $$kept "MAJOR_RING_WHOLE=1 $$command"; \
	    status=0; rm -rf build/signoff/major.sim.$$bench; \
	    MAJOR_RING_WHOLE=1 $$command 2>&1 | tee $$kept/sim.log || status=$$?; \
	    $(PYTHON) -m major.crossings keep $$kept build/signoff/major.sim.$$bench $$status; \
	done

clean:
	rm -rf build

# the characteristic's fine walk at each of FINE_SETTINGS (points:settle:early, the setting
# before the cut first) on one ring drive and one coarse walk a point, and the coarse walk again
# with every vector kept; the two points of a pair run side by side, about 30 minutes of two
# cores for all, so not in CI. MAJOR_STUDY_AGAIN=1 takes each point's drive and coarse lock
# again, runs the two coarse walks in the other order and keeps its reports apart
FINE_SETTINGS ?= 40:8:20,30:4:20,28:3:19
STUDY_PAIRS = tt ss ff crossings
STUDY_tt = "MAJOR_CORNER=tt MAJOR_WIRE=1" "MAJOR_CORNER=tt MAJOR_WIRE=2"
STUDY_ss = "MAJOR_CORNER=ss MAJOR_WIRE=1" "MAJOR_CORNER=ss MAJOR_WIRE=2"
STUDY_ff = "MAJOR_CORNER=ff MAJOR_WIRE=1" "MAJOR_CORNER=ff MAJOR_WIRE=2"
STUDY_crossings = "MAJOR_CORNER=ss MAJOR_WIRE=2 MAJOR_TEMP=-40" \
	"MAJOR_CORNER=ss MAJOR_WIRE=2 MAJOR_RFAC=0.8 MAJOR_CFAC=0.8"

.PHONY: characteristic-study $(addprefix characteristic-study-,$(STUDY_PAIRS))
characteristic-study: $(addprefix characteristic-study-,$(STUDY_PAIRS))

$(addprefix characteristic-study-,$(STUDY_PAIRS)): characteristic-study-%:
	mkdir -p build/characteristic-study
	status=0; jobs=""; \
	for point in $(STUDY_$*); do \
	    report=build/characteristic-study/$$(echo $$point | sed -e 's/MAJOR_//g' -e 's/ /_/g' \
	        | tr 'A-Z=' 'a-z-')$${MAJOR_STUDY_AGAIN:+_again}.txt; \
	    env $$point MAJOR_FINE_SETTINGS=$(FINE_SETTINGS) \
	    $(PYTHON) -u benches/characteristic_study.py > $$report 2>&1 & jobs="$$jobs $$!"; \
	done; \
	for job in $$jobs; do wait $$job || status=$$?; done; \
	exit $$status
