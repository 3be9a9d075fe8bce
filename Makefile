# COPAL -- make targets.
#   make          the main job: the whole filter at typical (ac, trim, func through
#                 signoff sim) and the response plot docs/response.png
#   make test     the trim measurement's tcltest suite
#   make check    CI: the tests, then `signoff run` whole on each configuration in
#                 signoff/, then the pending list
#   make bench B=name [C=corner]   one bench at one corner while designing
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
C ?= tt

.PHONY: all env test check bench plot clean
all: env
	signoff sim signoff/copal.toml ac --corner tt
	signoff sim signoff/copal.toml trim --corner tt
	signoff sim signoff/copal.toml func --corner tt
	$(MAKE) plot

# Stops with a clear message when the kit or a tool is missing.
env:
	@if [ -z "$${PDK_ROOT:-}" ]; then echo "error: PDK_ROOT is not set (it must hold sky130A)" >&2; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/sky130A/libs.tech/combined" ]; then echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; fi
	@for t in ngspice tclsh signoff gnuplot; do \
	  command -v $$t >/dev/null || { echo "error: the tool '$$t' is not on PATH" >&2; exit 1; }; done

test:
	@command -v tclsh >/dev/null || { echo "error: the tool 'tclsh' is not on PATH" >&2; exit 1; }
	tclsh tests/all.tcl

# The response of the ac run at tt, plotted by tools/plot_response.gp.
plot:
	@test -s build/signoff/copal.sim.ac/spec/ac/tt/response.dat || { echo "error: no ac response at tt; run 'make' first" >&2; exit 1; }
	gnuplot -e "data='build/signoff/copal.sim.ac/spec/ac/tt/response.dat'; out='docs/response.png'" tools/plot_response.gp
	@echo "wrote docs/response.png"

check: env test
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done
	@echo "== signoff/pending (what is not met yet)"; cat signoff/pending

bench: env
	@test -n "$(B)" || { echo "error: give a bench, e.g. make bench B=ac C=tt" >&2; exit 1; }
	signoff sim signoff/copal.toml $(B) --corner $(C)

clean:
	rm -rf build
