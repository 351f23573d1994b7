KIT ?= sky130
VDD ?= 1.8
I0  ?= 40u
TCLSH ?= tclsh

.PHONY: all derive draw design test signoff crossings clean

all: derive draw signoff

derive:
	$(TCLSH) rajex.tcl derive -kit $(KIT) -vdd $(VDD) -i0 $(I0)

draw:
	$(TCLSH) rajex.tcl draw -kit $(KIT)

# Renews the committed design file and views
design:
	$(TCLSH) rajex.tcl derive -kit $(KIT) -vdd $(VDD) -i0 $(I0) -o design
	$(TCLSH) rajex.tcl draw -kit $(KIT) -o design

test:
	$(TCLSH) tests/all.tcl

signoff:
	$(TCLSH) rajex.tcl signoff -kit $(KIT)

# Crossing study outside CI, with tt as the reference
CROSSINGS ?= tt,ss_cold,ss_cold_low,ff_hot_low,ss_rc_low,ff_rc_high

# Every run goes ahead when one misses a row, and the worst exit status is kept
crossings:
	status=0; \
	signoff sim signoff/crossings_sky130.toml quad -j 2 --corner $(CROSSINGS) --samples 0 || status=$$?; \
	signoff sim signoff/crossings_sky130.toml quad -j 2 --corner ss_cold --samples 100 \
		--out build/signoff/crossings_sky130.mc.quad || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	signoff sim signoff/crossings_sky130.toml quad -j 2 --corner ss_rc_low --samples 100 \
		--out build/signoff/crossings_sky130.mc_ref.quad || { code=$$?; [ $$code -gt $$status ] && status=$$code; }; \
	exit $$status

clean:
	rm -rf build runs
