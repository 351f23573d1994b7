KIT ?= sky130
VDD ?= 1.8
I0  ?= 40u
TCLSH ?= tclsh

.PHONY: all derive segment segment-check segment-benchmark draw extract mc mc-check design test signoff datasheet crossings plots clean

all: derive draw signoff

derive:
	$(TCLSH) rajex.tcl derive -kit $(KIT) -vdd $(VDD) -i0 $(I0) -jobs $(JOBS)

# ngspice runs at once, one thread each
JOBS ?= $(shell nproc)

segment:
	$(TCLSH) rajex.tcl segment -kit $(KIT) -err 0.5 -maxseg 5 -jobs $(JOBS)

# Sweeps the committed segments again; CI runs this
segment-check:
	$(TCLSH) rajex.tcl segment -check -kit $(KIT) -jobs $(JOBS)

# The loop against a plain grid search, for doc/segment.md; not run by CI
segment-benchmark:
	$(TCLSH) rajex.tcl segment -kit $(KIT) -err 0.5 -maxseg 5 -variant mixed -benchmark 1 -jobs $(JOBS)

draw:
	$(TCLSH) rajex.tcl draw -kit $(KIT)

# The RC-extracted netlist of exp_cell that mc reads, from the layout that
# draw wrote
extract:
	signoff extract signoff/exp_$(KIT).toml exp_cell
	mkdir -p build/$(KIT)/extracted
	cp build/extracted/exp_cell.spice build/$(KIT)/extracted/exp_cell.spice

# The same netlist for mc and the tests, drawn and extracted only when it is
# missing or older than the design files and the code
EXTRACTED := build/$(KIT)/extracted/exp_cell.spice
$(EXTRACTED): $(wildcard design/$(KIT)/*.tcl lib/*.tcl) rajex.tcl signoff/exp_$(KIT).toml
	$(TCLSH) rajex.tcl draw -kit $(KIT)
	$(MAKE) extract KIT=$(KIT)

# The Monte Carlo study of doc/mc.md; not run by CI
mc: $(EXTRACTED)
	$(TCLSH) rajex.tcl mc -kit $(KIT) -runs 40 -seed 11 -contributors ss -jobs $(JOBS)

# The short form that CI runs, so that the command cannot rot
mc-check: $(EXTRACTED)
	$(TCLSH) rajex.tcl mc -kit $(KIT) -runs 4 -seed 1 -corner ss -jobs $(JOBS)

# Renews the committed design files and views
design:
	$(TCLSH) rajex.tcl derive -kit $(KIT) -vdd $(VDD) -i0 $(I0) -jobs $(JOBS) -o design
	$(TCLSH) rajex.tcl segment -kit $(KIT) -err 0.5 -maxseg 5 -jobs $(JOBS) -o design
	$(TCLSH) rajex.tcl draw -kit $(KIT) -o design

test: $(EXTRACTED)
	$(TCLSH) tests/all.tcl -jobs $(JOBS)

signoff:
	$(TCLSH) rajex.tcl signoff -kit $(KIT)

# doc/datasheet.md and its plots: the benches at tt, ss and ff on the
# extracted cell, with the figures of the last `make signoff`, which must
# have judged the same layout; not run by CI
datasheet:
	$(TCLSH) rajex.tcl datasheet -kit $(KIT) -jobs $(JOBS)

# Crossing study outside CI, with tt as the reference
CROSSINGS ?= tt_m40_171 tt_m40_180 tt_m40_189 tt_27_171 tt tt_27_189 tt_125_171 tt_125_180 tt_125_189 \
	ss_m40_171 ss_m40_180 ss_m40_189 ss_27_171 ss_27_180 ss_27_189 ss_125_171 ss_125_180 ss_125_189 \
	ff_m40_171 ff_m40_180 ff_m40_189 ff_27_171 ff_27_180 ff_27_189 ff_125_171 ff_125_180 ff_125_189 \
	ss_rc_low ff_rc_high
CROSSING_JOBS ?= 4

# Every run goes ahead when one misses a row, and the worst exit status is kept
crossings:
	status=0; corners=$$(echo $(CROSSINGS) | tr ' ' ,); \
	keep() { [ $$1 -gt $$status ] && status=$$1; return 0; }; \
	signoff sim signoff/crossings_sky130.toml dc ac -j $(CROSSING_JOBS) --corner $$corners --samples 0 \
		--out build/signoff/crossings_sky130.sim.exp || keep $$?; \
	signoff sim signoff/crossings_sky130.toml quad -j $(CROSSING_JOBS) --corner $$corners --samples 0 \
		--out build/signoff/crossings_sky130.sim.quad || keep $$?; \
	signoff sim signoff/crossings_sky130.toml quad -j $(CROSSING_JOBS) --corner ss_m40_180 --samples 100 \
		--out build/signoff/crossings_sky130.mc.quad || keep $$?; \
	signoff sim signoff/crossings_sky130.toml quad -j $(CROSSING_JOBS) --corner ss_27_180 --samples 100 \
		--out build/signoff/crossings_sky130.mc_ref.quad || keep $$?; \
	signoff sim signoff/crossings_sky130.toml mc -j $(CROSSING_JOBS) --corner ss_m40_180 --samples 30 \
		--out build/signoff/crossings_sky130.mc.exp || keep $$?; \
	signoff sim signoff/crossings_sky130.toml mc -j $(CROSSING_JOBS) --corner ss_27_180 --samples 30 \
		--out build/signoff/crossings_sky130.mc_ref.exp || keep $$?; \
	exit $$status

# Figures of doc/exp_cell.md and doc/segment.md: the schematic as xschem
# draws it, the dc bench on the extracted cell at tt, the layout and the
# segments' gain error. Needs gnuplot-nox and the klayout module of
# PYTHON_EXE; CI does not run it.
plots:
	mkdir -p build/plots
	cp xschem/$(KIT)/exp_cell.sch xschem/$(KIT)/exp_cell.sym build/$(KIT)/xschem/xschemrc build/plots/
	cd build/plots && xschem -x -q --rcfile ./xschemrc --tcl 'set dark_colorscheme 0' \
		--svg --plotfile $(CURDIR)/doc/exp_cell_schematic.svg exp_cell.sch
	rm -rf build/signoff/plots.dc
	# The sim exits 1 when a row misses its limit; the sweep file decides
	-signoff sim signoff/exp_$(KIT).toml dc --corner tt --out build/signoff/plots.dc
	test -s build/signoff/plots.dc/spec/dc/tt/dc.txt
	gnuplot -e "sweep='build/signoff/plots.dc/spec/dc/tt/dc.txt'; out='doc/exp_cell_dc_tt.png'" doc/plots/exp_cell_dc.gp
	$(PYTHON_EXE) doc/plots/layout.py build/$(KIT)/layout/exp_cell.gds $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp doc/exp_cell_layout.png
	$(TCLSH) rajex.tcl segment -check -kit $(KIT) -jobs $(JOBS)
	gnuplot -e "folder='build/$(KIT)/segment_check/mixed/rajex'; out='doc/segment_error.png'" doc/plots/segment_error.gp

clean:
	rm -rf build runs
