# Olispan: build from source, test, and the long runs.
#   make          build the measurement tool and the logic's images
#   make test     known-answer tests, logic bench, reset test, then the
#                 whole sign-off (signoff run signoff/olispan.toml)
#   make lock     the tt settling run, and the lock transient plot
#   make behav    the first loop: every analog block behavioural, tt
#   make blocks   the block benches (tdc, divider, refbuf, retime) at tt, slow, fast
#   make timing   R11: one reference cycle of the whole transistor deck, tt and fast
SHELL := /bin/bash
PYTHON ?= python3
RTL := $(sort $(wildcard rtl/*.sv))

.PHONY: all model logic test kat logic-bench reset-test signoff lock behav blocks timing clean

all: model logic

model:
	$(MAKE) -C model

# The logic as Icarus compiles it for the co-simulation (a build check here;
# each loop run compiles its own image with its presets).
logic: build/logic/olispan_ctrl.vvp
build/logic/olispan_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	iverilog -g2012 -s olispan_ctrl -o $@ $(RTL)

kat: model
	$(MAKE) -C model test

logic-bench: logic
	bash tb/run_bench.sh

reset-test: logic
	bash tb/run_reset.sh

signoff: all
	signoff run signoff/olispan.toml

test: kat logic-bench reset-test signoff

lock: all
	signoff sim signoff/olispan.toml loop --corner tt
	$(PYTHON) benches/plot_lock.py build/signoff/olispan.sim.loop/spec/loop/tt docs/plots/lock_tt.png

behav: all
	SIGNOFF_DIR=build/behav $(PYTHON) benches/loop.py behav

blocks: all
	for b in tdc divider refbuf retime; do \
	  signoff sim signoff/olispan.toml $$b --corner tt,slow,fast --out build/signoff/blocks-$$b || exit 1; \
	done

timing: all
	LOOP_MODE=timing signoff sim signoff/olispan.toml loop --corner tt,fast --out build/signoff/timing

clean:
	rm -rf build
