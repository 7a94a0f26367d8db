# Olispan: build from source, test, and the long runs.
#   make          build the measurement tool, the loop model and the logic's images
#   make smoke    before anything long: the kit check (SKY130's combined
#                 library loads in ngspice) and the d_cosim smoke deck (a
#                 40-bit word through ngspice's Icarus link); seconds
#   make test     smoke, known-answer tests, then the whole sign-off of each
#                 configuration in signoff/ (which runs the logic bench and the
#                 reset test among its benches)
#                 (signoff run signoff/NAME.toml; olispan.toml last)
#   make model    the model bench at tt (its fits, then the loop model) and its
#                 plots, docs/plots/model_tt.png: lock from reset, closed-loop
#                 transfer, spur over N
#   make lock     the tt settling run (the loop bench at tt) and its plot,
#                 docs/plots/lock_tt.png
#   make fstep    run F of the loop bench at tt (N steps by 1/16) and its plot,
#                 docs/plots/fstep_tt.png
#   make loop     the loop bench alone at tt, slow and fast (as CI runs it)
#   make behav    the first loop: every analog block behavioural, tt
#   make blocks   the block benches (tdc, divider, refbuf, retime) at tt, slow,
#                 fast, and the tdc bench's two mismatch samples at each
#   make timing   R11: one reference cycle of the whole transistor deck, tt and fast
#   make planted  the logic bench against nineteen planted faults, each in a copy of
#                 rtl/ (tb/planted.py); prints planted_missed = N
#   make sta      the logic's one-cycle path: Yosys mapping and OpenSTA at
#                 ss_100C_1v60 and ff_n40C_1v95, ckr 18.7 ns, 5% derate, no
#                 wires; prints setup and hold slack
#   make tables   the sizing tables (benches/tables.py): gm/ID of the kit's
#                 core devices and an inverter's delay at tt, slow, fast, the
#                 crossings cold_ss and hot_ff, and tt at -40 and 125 C, in
#                 build/tables/<corner>/, and their reader build/tools/oltable
#                 (tools/); about 3 minutes
#   make crossings  each block's shortest bench once at the crossing corners
#                 (ss cold, ff hot, ff hot at 1.71 V, passives against the
#                 transistors; benches/crossings.py); build/crossings/results.md
# Run folders: build/signoff/<target>/spec/<bench>/<corner>/ (signoff sim --out).
# No target needs an environment variable. The loop bench's script reads
# LOOP_MODE (benches/loop.py: loop, fstep, timing, behav), which only the
# recipes below set; signoff passes it through to the bench.
SHELL := /bin/bash
# The Python of every recipe and bench: the system's, where apt installs
# numpy and matplotlib (.ci/run). A python3 found earlier in PATH (pyenv, a
# virtualenv) may lack them, so build/bin/python3 points here and leads PATH,
# also for the benches that signoff starts (their commands say python3).
PYTHON ?= $(firstword $(wildcard /usr/bin/python3) $(shell command -v python3))
export PATH := $(CURDIR)/build/bin:$(PATH)
RTL := $(sort $(wildcard rtl/*.sv))
# Each sign-off configuration (not the locked limits it includes); the long
# one, olispan.toml, last, so that the short ones report first.
CONFIGS := $(filter-out signoff/olispan.toml %.limits.toml,$(wildcard signoff/*.toml)) signoff/olispan.toml

.PHONY: all cpp model logic pyshim smoke test kat logic-bench reset-test signoff \
        lock fstep loop behav blocks timing sta planted tables crossings clean

all: pyshim cpp logic

pyshim:
	@mkdir -p build/bin
	@ln -sfn $(PYTHON) build/bin/python3

cpp:
	$(MAKE) -C model

# the plots are drawn whatever rows the run missed (signoff sim exits 1 then)
model: all
	-signoff sim signoff/olispan.toml model --corner tt --out build/signoff/model
	$(PYTHON) benches/plot_model.py build/signoff/model/spec/model/tt docs/plots/model_tt.png

# The logic as Icarus compiles it for the co-simulation (a build check here;
# each loop run compiles its own image with its presets).
logic: build/logic/olispan_ctrl.vvp
build/logic/olispan_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s olispan_ctrl -o $@ $(RTL)

smoke:
	bash tb/smoke.sh

kat: cpp
	$(MAKE) -C model test
	$(MAKE) -C tools test

logic-bench: logic
	bash tb/run_bench.sh

reset-test: logic
	bash tb/run_reset.sh

# Every configuration runs, whatever an earlier one gave; the target fails
# if any verdict is FAIL or ERROR (signoff exits non-zero on those only).
signoff: all
	@status=0; for c in $(CONFIGS); do \
	  echo "==== signoff run $$c"; \
	  signoff run $$c || status=1; \
	done; exit $$status

# the logic bench and the reset test run inside signoff (benches logic and
# reset), so make test does not run them a second time
test: smoke kat signoff

lock: all
	signoff sim signoff/olispan.toml loop --corner tt --out build/signoff/lock
	$(PYTHON) benches/plot_lock.py build/signoff/lock/spec/loop/tt/s docs/plots/lock_tt.png

fstep: all
	LOOP_MODE=fstep signoff sim signoff/olispan.toml loop --corner tt --out build/signoff/fstep
	$(PYTHON) benches/plot_fstep.py build/signoff/fstep/spec/loop/tt/f docs/plots/fstep_tt.png

loop: all
	signoff sim signoff/olispan.toml loop --corner tt,slow,fast --out build/signoff/loop

behav: all
	SIGNOFF_DIR=build/behav $(PYTHON) benches/loop.py behav

blocks: all
	for b in tdc divider refbuf retime; do \
	  signoff sim signoff/olispan.toml $$b --corner tt,slow,fast --out build/signoff/blocks-$$b || exit 1; \
	done
	# F8: the TDC's INL and its fundamental with the kit's mismatch, two
	# fixed-seed samples at each corner
	signoff sim signoff/olispan.toml tdc --corner tt,slow,fast --samples 2 --out build/signoff/blocks-tdc-mc

timing: all
	LOOP_MODE=timing signoff sim signoff/olispan.toml loop --corner tt,fast --out build/signoff/timing

sta:
	bash tb/sta.sh

planted: logic
	bash tb/run_planted.sh

tables: pyshim
	$(MAKE) -C tools
	$(PYTHON) benches/tables.py

crossings: all
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build
