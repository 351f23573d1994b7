KIT ?= sky130
VDD ?= 1.8
I0  ?= 40u
TCLSH ?= tclsh

.PHONY: all derive draw design test signoff clean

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

clean:
	rm -rf build runs
