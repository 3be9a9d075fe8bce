# COPAL -- make targets.
#   make          the main job: the drawn core, then the whole filter at typical (ac,
#                 trim, func through signoff sim, the core extracted) and the plots in docs/
#   make layout   the drawn core: layout/copal_core.tcl in Magic -> build/layout/copal_core.gds
#   make model    the Verilog-A model: model/*.va through OpenVAF -> build/model/*.osdi
#   make test     the tcltest suites (tests/*.test: the trim measurement, the model fit)
#   make check    CI: the layout, the tests, then `signoff run` whole on each configuration
#                 in signoff/, then the pending list
#   make bench B=name [C=corner]   one bench at one corner while designing
#   make headroom, make crossings  records outside CI (tools/records.sh -> docs/*.md)
#   make curves   the datasheet's curves in docs/ (trim at the five corners, noise and
#                 enable at tt, through signoff sim on the extracted core)
#   make records  the long records on the transistors and the model: THD against amplitude,
#                 f0 against temperature (constant and PTAT iref), the trim over temperature
#                 and supply (tools/records_long.sh -> docs/records.md, docs/records_f0_temp.png)
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
C ?= tt

.PHONY: all env env-layout layout layout-png model test check bench plot curves headroom crossings records clean
all: env layout model
	signoff sim signoff/copal.toml ac --corner tt
	signoff sim signoff/copal.toml trim --corner tt
	signoff sim signoff/copal.toml func --corner tt
	$(MAKE) plot layout-png

# Stops with a clear message when the kit or a tool is missing.
env:
	@if [ -z "$${PDK_ROOT:-}" ]; then echo "error: PDK_ROOT is not set (it must hold sky130A)" >&2; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/sky130A/libs.tech/combined" ]; then echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; fi
	@for t in ngspice tclsh signoff gnuplot; do \
	  command -v $$t >/dev/null || { echo "error: the tool '$$t' is not on PATH" >&2; exit 1; }; done

# The drawn core needs Magic (drawing, extraction), Netgen (LVS) and KLayout (DRC, picture).
env-layout: env
	@for t in magic netgen klayout; do \
	  command -v $$t >/dev/null || { echo "error: the tool '$$t' is not on PATH (the layout needs it)" >&2; exit 1; }; done
	@test -f "$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" || { echo "error: no Magic setup for sky130A under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }

# Headless Magic in its own folder (a stale .mag there would be loaded and painted over).
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: env-layout
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/copal_core.tcl > magic.log 2>&1 || { tail -20 build/layout/magic.log 2>/dev/null; echo "error: magic failed (build/layout/magic.log)" >&2; exit 1; }
	@test -s build/layout/copal_core.gds || { tail -20 build/layout/magic.log; echo "error: magic wrote no build/layout/copal_core.gds" >&2; exit 1; }
	@echo "wrote build/layout/copal_core.gds"

# The behavioural model (model/copal_vdba.va, model/copal_bias.va), compiled for
# ngspice's OSDI loader; signoff/copal.toml loads the results in every simulation.
VA := $(wildcard model/*.va)
model:
	@command -v openvaf >/dev/null || { echo "error: the tool 'openvaf' is not on PATH (the model needs it)" >&2; exit 1; }
	@test -n "$(VA)" || { echo "error: no Verilog-A source in model/" >&2; exit 1; }
	rm -rf build/model && mkdir -p build/model
	for f in $(VA); do openvaf "$$f" -o build/model/$$(basename "$$f" .va).osdi || exit 1; done
	@echo "wrote build/model/ ($(notdir $(VA:.va=.osdi)))"

# The picture of the drawn core (generated; tools/layout_png.py on KLayout's Python
# module) from the GDS that `make layout` wrote.
PYTHON_EXE ?= python3
export PYTHON_EXE
layout-png:
	@test -s build/layout/copal_core.gds || { echo "error: no build/layout/copal_core.gds; run 'make layout' first" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.lay' 2>/dev/null || { echo "error: $(PYTHON_EXE) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }
	$(PYTHON_EXE) tools/layout_png.py build/layout/copal_core.gds docs/layout.png 1000

test:
	@command -v tclsh >/dev/null || { echo "error: the tool 'tclsh' is not on PATH" >&2; exit 1; }
	tclsh tests/all.tcl

# The response of the ac run at tt (tools/plot_response.gp) and f0 against the
# code from the trim run at tt (tools/plot_trim.gp). Both PNGs are generated.
AC_DAT := build/signoff/copal.sim.ac/spec/ac/tt/response.dat
TRIM_LOG := build/signoff/copal.sim.trim/spec/trim/tt/command.log
plot:
	@test -s $(AC_DAT) || { echo "error: no ac response at tt; run 'make' first" >&2; exit 1; }
	@test -s $(TRIM_LOG) || { echo "error: no trim run at tt; run 'make' first" >&2; exit 1; }
	gnuplot -e "data='$(AC_DAT)'; out='docs/response.png'" tools/plot_response.gp
	awk '/^code +[0-9]+: f0 /{ sub(":", "", $$2); print $$2, $$4 }' $(TRIM_LOG) > build/trim_f0.dat
	@test "$$(wc -l < build/trim_f0.dat)" -eq 16 || { echo "error: the trim run did not list 16 codes" >&2; exit 1; }
	gnuplot -e "data='build/trim_f0.dat'; out='docs/trim.png'" tools/plot_trim.gp
	@echo "wrote docs/response.png and docs/trim.png"

# The datasheet's curves, each PNG from its generator in tools/ on signoff sim runs of
# the extracted core: out/in1 at codes 0, 8 and 15 (plot_codes.gp) from the trim
# bench's sweeps at tt; f0 against code at the five corners (plot_f0_corners.gp) from
# its command.log at each; the output noise density (plot_noise.gp) and the
# power-down slot and wake-up (plot_enable.gp) at tt. Every signoff sim empties its
# bench's folder, so each run's files are copied into build/curves/ before the next.
# The trim runs leave out the mismatch samples (--samples 0): no curve uses them.
CURVE_CORNERS := tt ss_hot ff_cold ss_cold ff_hot
SIM_DIR := build/signoff/copal.sim
curves: env layout model
	rm -rf build/curves && mkdir -p build/curves
	for c in $(CURVE_CORNERS); do \
	  signoff sim signoff/copal.toml trim --corner $$c --samples 0 | tee build/curves/trim_$$c.txt; \
	  d=$(SIM_DIR).trim/spec/trim/$$c; \
	  test -s $$d/command.log || { echo "error: the trim run at $$c wrote no $$d/command.log" >&2; exit 1; }; \
	  mkdir -p build/curves/$$c && cp $$d/command.log $$d/sweep_*.dat build/curves/$$c/; \
	  awk '/^code +[0-9]+: f0 /{ sub(":", "", $$2); print $$2, $$4 }' build/curves/$$c/command.log > build/curves/f0_$$c.dat; \
	  test "$$(wc -l < build/curves/f0_$$c.dat)" -eq 16 || { echo "error: the trim run at $$c did not list 16 codes" >&2; exit 1; }; \
	done
	signoff sim signoff/copal.toml noise --corner tt | tee build/curves/noise_tt.txt
	d=$(SIM_DIR).noise/spec/noise/tt; \
	test -s $$d/noise_spectrum.dat || { echo "error: the noise run wrote no $$d/noise_spectrum.dat" >&2; exit 1; }; \
	cp $$d/noise_spectrum.dat build/curves/ && cp $$d/run.log build/curves/noise_run.log
	signoff sim signoff/copal.toml enable --corner tt | tee build/curves/enable_tt.txt
	d=$(SIM_DIR).enable/spec/enable/tt; \
	test -s $$d/enable_wave.dat || { echo "error: the enable run wrote no $$d/enable_wave.dat" >&2; exit 1; }; \
	cp $$d/enable_wave.dat build/curves/ && cp $$d/run.log build/curves/enable_run.log
	gnuplot -e "dir='build/curves/tt'; out='docs/response_codes.png'" tools/plot_codes.gp
	gnuplot -e "dir='build/curves'; out='docs/f0_corners.png'" tools/plot_f0_corners.gp
	vn=$$(awk '$$1 == "vn_uv" && $$2 == "=" { print $$3 }' build/curves/noise_run.log); \
	test -n "$$vn" || { echo "error: the noise run printed no vn_uv" >&2; exit 1; }; \
	gnuplot -e "data='build/curves/noise_spectrum.dat'; vn='$$vn'; out='docs/noise.png'" tools/plot_noise.gp
	tus=$$(awk '$$1 == "t_us" && $$2 == "=" { print $$3 }' build/curves/enable_run.log); \
	test -n "$$tus" || { echo "error: the enable run printed no t_us" >&2; exit 1; }; \
	gnuplot -e "data='build/curves/enable_wave.dat'; tus='$$tus'; out='docs/enable.png'" tools/plot_enable.gp
	@echo "wrote docs/response_codes.png, docs/f0_corners.png, docs/noise.png and docs/enable.png"

# The pending list is printed whatever the verdict; the first failing run's
# status is make's.
check: env layout model test
	@test -n "$(CONFIGS)" || { echo "error: no sign-off configuration in signoff/" >&2; exit 1; }
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || { r=$$?; [ $$rc -ne 0 ] || rc=$$r; }; done; \
	echo "== signoff/pending (what is not met yet)"; cat signoff/pending; exit $$rc

bench: env model
	@test -n "$(B)" || { echo "error: give a bench, e.g. make bench B=ac C=tt" >&2; exit 1; }
	signoff sim signoff/copal.toml $(B) --corner $(C)

# Records outside CI: headroom on the schematic (docs/headroom.md), the crossings on
# the extracted core (docs/crossings.md).
headroom: env model
	tools/records.sh headroom
crossings: env layout model
	tools/records.sh crossings
# The long records, three runs at a time: on the transistors (extracted core, bias
# schematic) THD against amplitude, f0 against temperature, the trim over temperature and
# supply; on the model (parameters fitted at tt by the model bench in the same run) THD
# against amplitude and f0 against temperature (docs/records.md; the model's f0 every 5 K
# in docs/records_f0_temp.png, tools/plot_f0_temp.gp).
records: env layout model
	tools/records_long.sh

clean:
	rm -rf build
