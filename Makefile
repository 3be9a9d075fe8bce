# =============================================================================
# Makefile
# Build, check and record targets of COPAL
# =============================================================================
SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
C ?= tt
comma := ,
CORNERS := tt ss_hot ff_cold ss_cold ff_hot

# -- Main job -----------------------------------------------------------------
.PHONY: all env env-layout layout layout-png pictures centroid model test check bench plot curves headroom crossings records model-params doc-tables clean
all: env layout model
	signoff sim signoff/copal.toml ac --corner tt
	signoff sim signoff/copal.toml trim --corner tt
	signoff sim signoff/copal.toml func --corner tt
	$(MAKE) plot layout-png

# -- Kit and tools ------------------------------------------------------------
env:
	@if [ -z "$${PDK_ROOT:-}" ]; then echo "error: PDK_ROOT is not set (it must hold sky130A)" >&2; exit 1; fi
	@if [ ! -d "$$PDK_ROOT/sky130A/libs.tech/combined" ]; then echo "error: no sky130A kit under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; fi
	@for t in ngspice tclsh signoff gnuplot; do \
	  command -v $$t >/dev/null || { echo "error: the tool '$$t' is not on PATH" >&2; exit 1; }; done

env-layout: env
	@for t in magic netgen klayout; do \
	  command -v $$t >/dev/null || { echo "error: the tool '$$t' is not on PATH (the layout needs it)" >&2; exit 1; }; done
	@test -f "$$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc" || { echo "error: no Magic setup for sky130A under PDK_ROOT=$$PDK_ROOT" >&2; exit 1; }

# -- Layout -------------------------------------------------------------------
# Magic runs in a fresh folder, because it would load a stale .mag and paint over it.
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: env-layout
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/copal_core.tcl > magic.log 2>&1 || { tail -20 magic.log 2>/dev/null; echo "error: magic failed (build/layout/magic.log)" >&2; exit 1; }
	@test -s build/layout/copal_core.gds || { tail -20 build/layout/magic.log; echo "error: magic wrote no build/layout/copal_core.gds" >&2; exit 1; }
	mkdir -p build/layout/bias && cd build/layout/bias && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/copal_bias.tcl > magic.log 2>&1 && mv copal_bias.gds .. || { tail -20 magic.log 2>/dev/null; echo "error: magic failed (build/layout/bias/magic.log)" >&2; exit 1; }
	@test -s build/layout/copal_bias.gds || { tail -20 build/layout/bias/magic.log; echo "error: magic wrote no build/layout/copal_bias.gds" >&2; exit 1; }
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/copal.tcl > copal.log 2>&1 || { tail -20 copal.log; echo "error: magic failed (build/layout/copal.log)" >&2; exit 1; }
	@for f in copal.gds copal.lef; do test -s build/layout/$$f || { tail -20 build/layout/copal.log; echo "error: magic wrote no build/layout/$$f" >&2; exit 1; }; done
	@echo "wrote build/layout/copal_core.gds, copal_bias.gds, and the macro's copal.gds and copal.lef"

# -- Matching -----------------------------------------------------------------
# Magic flattens and extracts each leaf's GDS, and tools/centroid.tcl checks
# the matched groups' centroids on the devices it finds.
DRAWN := copal_core copal_bias
centroid: env-layout
	@for c in $(DRAWN); do test -s build/layout/$$c.gds || { echo "error: no build/layout/$$c.gds; run 'make layout' first" >&2; exit 1; }; done
	rm -rf build/centroid
	for c in $(DRAWN); do \
	  mkdir -p build/centroid/$$c; \
	  (cd build/centroid/$$c && CENTROID_GDS=../../layout/$$c.gds CENTROID_CELL=$$c \
	    magic -dnull -noconsole -rcfile $(MAGICRC) ../../../tools/centroid_extract.tcl > magic.log 2>&1) && \
	  test -s build/centroid/$$c/$${c}_flat.ext || { tail -20 build/centroid/$$c/magic.log; echo "error: magic wrote no build/centroid/$$c/$${c}_flat.ext" >&2; exit 1; }; \
	done
	tclsh tools/centroid.tcl $(foreach c,$(DRAWN),$(c) build/centroid/$(c)/$(c)_flat.ext)

# -- Model --------------------------------------------------------------------
VA := $(wildcard model/*.va)
model:
	@command -v openvaf >/dev/null || { echo "error: the tool 'openvaf' is not on PATH (the model needs it)" >&2; exit 1; }
	@test -n "$(VA)" || { echo "error: no Verilog-A source in model/" >&2; exit 1; }
	rm -rf build/model && mkdir -p build/model
	for f in $(VA); do openvaf "$$f" -o build/model/$$(basename "$$f" .va).osdi || exit 1; done
	@echo "wrote build/model/ ($(notdir $(VA:.va=.osdi)))"

# fitted parameters at the five corners
model-params: env layout model
	signoff sim signoff/copal.toml model --samples 0
	mkdir -p model/params
	for c in $(CORNERS); do \
	  f=build/signoff/copal.sim.model/spec/model/$$c/copal_params.spice; \
	  test -s $$f || { echo "error: the model bench wrote no $$f" >&2; exit 1; }; \
	  { echo "* ============================================================================="; \
	    echo "* $$c.spice"; \
	    echo "* Generated by make model-params at corner $$c"; \
	    echo "* ============================================================================="; cat $$f; } > model/params/$$c.spice; \
	done
	@echo "wrote model/params/{$(subst $(eval) ,$(comma),$(CORNERS))}.spice"

# -- Documents ----------------------------------------------------------------
# tables from the last make check
doc-tables:
	$(PYTHON_EXE) tools/doc_tables.py README.md doc/datasheet.md

# The main job draws its pictures into build/pictures/, so a fresh clone stays
# clean; `make pictures` redraws the committed ones in doc/.
PICTURES ?= build/pictures
pictures:
	$(MAKE) plot layout-png PICTURES=doc

# picture of the drawn macro
PYTHON_EXE ?= python3
export PYTHON_EXE
layout-png:
	@test -s build/layout/copal.gds || { echo "error: no build/layout/copal.gds; run 'make layout' first" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import klayout.lay' 2>/dev/null || { echo "error: $(PYTHON_EXE) has no klayout module (set PYTHON_EXE)" >&2; exit 1; }
	mkdir -p $(PICTURES)
	$(PYTHON_EXE) tools/layout_png.py build/layout/copal.gds $(PICTURES)/layout.png 1400

# -- Tests and sign-off -------------------------------------------------------
test:
	@command -v tclsh >/dev/null || { echo "error: the tool 'tclsh' is not on PATH" >&2; exit 1; }
	@$(PYTHON_EXE) -c 'import tomllib' 2>/dev/null || { echo "error: $(PYTHON_EXE) (PYTHON_EXE) is missing or has no tomllib: the document tables' generator needs Python 3.11 or later" >&2; exit 1; }
	tclsh cells/copal_bias_units.tcl -check
	tclsh tests/all.tcl

# -- Plots and curves ---------------------------------------------------------
# response and trim at tt
AC_DAT := build/signoff/copal.sim.ac/spec/ac/tt/response.dat
TRIM_LOG := build/signoff/copal.sim.trim/spec/trim/tt/command.log
plot:
	@test -s $(AC_DAT) || { echo "error: no ac response at tt; run 'make' first" >&2; exit 1; }
	@test -s $(TRIM_LOG) || { echo "error: no trim run at tt; run 'make' first" >&2; exit 1; }
	mkdir -p $(PICTURES)
	gnuplot -e "data='$(AC_DAT)'; out='$(PICTURES)/response.png'" tools/plot_response.gp
	awk '/^code +[0-9]+: f0 /{ sub(":", "", $$2); print $$2, $$4 }' $(TRIM_LOG) > build/trim_f0.dat
	@test "$$(wc -l < build/trim_f0.dat)" -eq 16 || { echo "error: the trim run did not list 16 codes" >&2; exit 1; }
	gnuplot -e "data='build/trim_f0.dat'; out='$(PICTURES)/trim.png'" tools/plot_trim.gp
	@echo "wrote $(PICTURES)/response.png and $(PICTURES)/trim.png"

# Every signoff sim empties its bench's folder, so each run's files are copied into
# build/curves/ before the next run starts.
SIM_DIR := build/signoff/copal.sim
curves: env layout model
	rm -rf build/curves && mkdir -p build/curves
	for c in $(CORNERS); do \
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
	gnuplot -e "dir='build/curves/tt'; out='doc/response_codes.png'" tools/plot_codes.gp
	gnuplot -e "dir='build/curves'; out='doc/f0_corners.png'" tools/plot_f0_corners.gp
	vn=$$(awk '$$1 == "vn_uv" && $$2 == "=" { print $$3 }' build/curves/noise_run.log); \
	test -n "$$vn" || { echo "error: the noise run printed no vn_uv" >&2; exit 1; }; \
	gnuplot -e "data='build/curves/noise_spectrum.dat'; vn='$$vn'; out='doc/noise.png'" tools/plot_noise.gp
	tus=$$(awk '$$1 == "t_us" && $$2 == "=" { print $$3 }' build/curves/enable_run.log); \
	test -n "$$tus" || { echo "error: the enable run printed no t_us" >&2; exit 1; }; \
	gnuplot -e "data='build/curves/enable_wave.dat'; tus='$$tus'; out='doc/enable.png'" tools/plot_enable.gp
	@echo "wrote doc/response_codes.png, doc/f0_corners.png, doc/noise.png and doc/enable.png"

# -- Continuous integration ---------------------------------------------------
# The pending list is printed whatever the verdict, and the first failure's status
# is make's.
check: env layout centroid model test
	@test -n "$(CONFIGS)" || { echo "error: no sign-off configuration in signoff/" >&2; exit 1; }
	@mkdir -p build/signoff; commit=$$(git rev-parse --short HEAD 2>/dev/null || echo unknown); \
	if [ "$$commit" = unknown ]; then changes=unknown; \
	elif [ -n "$$(git status --porcelain)" ]; then changes=uncommitted; else changes=none; fi; \
	printf 'commit=%s\nchanges=%s\n' "$$commit" "$$changes" > build/signoff/run.txt
	@rc=0; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || { r=$$?; [ $$rc -ne 0 ] || rc=$$r; }; done; \
	echo "== tables of README.md and doc/datasheet.md against the run"; \
	$(PYTHON_EXE) tools/doc_tables.py --check README.md doc/datasheet.md || { r=$$?; [ $$rc -ne 0 ] || rc=$$r; }; \
	echo "== signoff/pending (what is not met yet)"; cat signoff/pending; exit $$rc

# one bench at one corner
bench: env model
	@test -n "$(B)" || { echo "error: give a bench, e.g. make bench B=ac C=tt" >&2; exit 1; }
	signoff sim signoff/copal.toml $(B) --corner $(C)

# -- Records outside CI -------------------------------------------------------
headroom: env model
	tclsh tools/records.tcl headroom
crossings: env layout model
	tclsh tools/records.tcl crossings
records: env layout model
	tclsh tools/records_long.tcl

clean:
	rm -rf build
