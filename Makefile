# gomid flow, one target a step
SPEC ?= specs/xband.tcl
GOMID = tclsh bin/gomid

.PHONY: all size netlist layout extract signoff test clean

all: signoff

size:
	$(GOMID) size -spec $(SPEC)

netlist:
	$(GOMID) netlist -spec $(SPEC)

layout: netlist
	$(GOMID) layout -spec $(SPEC)

extract: layout
	$(GOMID) extract -spec $(SPEC)

signoff: extract
	signoff run signoff/phase_shifter.toml

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
