# gomid flow, one target a step
SPEC ?= specs/xband.tcl
NAME := $(basename $(notdir $(SPEC)))
GOMID = tclsh bin/gomid

# The default specification is signed off by the committed configuration, any other by its own
ifeq ($(abspath $(SPEC)),$(abspath specs/xband.tcl))
DEFAULT = yes
endif

.PHONY: all tables size netlist layout extract retune banks filter redraw signoff study node-budget headroom load neutralise views copy-views test clean

all: signoff

tables:
	$(GOMID) tables -spec $(SPEC)

size: tables
	$(GOMID) size -spec $(SPEC)

netlist: size
	$(GOMID) netlist -spec $(SPEC)

layout: netlist
	$(GOMID) layout -spec $(SPEC)

extract: layout
	$(GOMID) extract -spec $(SPEC)

# The output spiral again with the drawn output node, then the bank table with the extracted modulator's shift
retune: extract
	$(GOMID) retune -spec $(SPEC)

banks: retune
	$(GOMID) banks -spec $(SPEC)

ifdef DEFAULT
signoff: banks
	signoff run signoff/phase_shifter.toml
else
# Another specification is signed off from build/NAME/, which signoff takes as the root, so that its open items are
# build/NAME/signoff/pending. A first run without the list may end in FAIL (exit 1), and its report gives the list;
# any other exit stops here. The second run is the sign-off.
signoff: banks
	rm -f build/$(NAME)/signoff/pending
	cd build/$(NAME) && { signoff run signoff/phase_shifter_$(NAME).toml --out ../signoff/phase_shifter_$(NAME).first || test $$? -eq 1; }
	$(GOMID) pending -spec $(SPEC)
	cd build/$(NAME) && signoff run signoff/phase_shifter_$(NAME).toml --out ../signoff/phase_shifter_$(NAME)
endif

# Netlists, layouts and extractions again from the written sizing, without sizing again
redraw:
	$(GOMID) netlist -spec $(SPEC)
	$(GOMID) layout -spec $(SPEC)
	$(GOMID) extract -spec $(SPEC)

# The filter sized again with the written modulator kept, its DAC codes and bank table included, then drawn and
# extracted with the modulator
filter:
	$(GOMID) filter -spec $(SPEC)
	$(GOMID) layout -spec $(SPEC)
	$(GOMID) extract -spec $(SPEC)

# The one-time compression study over every state, outside the default flow
study: banks
	$(GOMID) study -spec $(SPEC)

# The output node's capacitance and conductance split into parts, on the built netlists as they are
node-budget:
	$(GOMID) budget -spec $(SPEC)

# The sizing's headroom check on the built modulator, or on the netlist NETLIST=FILE
headroom:
	$(GOMID) headroom -spec $(SPEC) $(if $(NETLIST),-netlist $(NETLIST))

# The filter's balance and the modulator's input conductance in every state, at CORNERS (tt, slow, fast), outside
# the default flow
CORNERS ?= tt
load: banks
	$(GOMID) load -spec $(SPEC) -corners "$(CORNERS)"

# The same study with neutralisers of SCALE times the pair's Cgd added to copies of the cells
SCALE ?= 1
neutralise: banks
	$(GOMID) neutralise -spec $(SPEC) -corners "$(CORNERS)" -scale $(SCALE)

# Copy the default specification's views over the committed ones, for a commit after a design change
views:
	$(MAKE) banks SPEC=specs/xband.tcl
	$(MAKE) copy-views

# Copy the default specification's built views over the committed ones, as they are
copy-views:
	cp build/xband/cells/quad_filter.spice cells/quad_filter.spice
	cp build/xband/models/spiral.inc models/spiral.inc
	cp build/xband/benches/filter.sp benches/filter.sp
	cp build/xband/cells/vector_modulator.spice cells/vector_modulator.spice
	cp build/xband/cells/cap_bank.spice cells/cap_bank.spice
	mkdir -p design
	cp build/xband/design/bank_table.txt design/bank_table.txt
	cp build/xband/benches/banks.sp benches/banks.sp
	cp build/xband/benches/states.sp benches/states.sp
	cp build/xband/benches/compression.sp benches/compression.sp

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
