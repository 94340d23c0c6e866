# CLASH: per-cell Liberty -> merged library, and the tests.
#   make        characterise the default cells (the flop DFFHQNx1 and the
#               latches DHLx1, enable high, and DLLx1, enable low; R, TT,
#               extracted netlist) and merge them into one library
#   make test   the same, then the plain netlist, the L and SL flavours'
#               clock-to-output tables, the Ps/Pa study, and every test and
#               gate (tests/all.tcl)
#   make pspa   the Ps/Pa-against-input-slew study alone
#   make unmet  the list of unmet figures; fails where the run differs from
#               the committed lists (MISSES.tsv, tests/cases/written-arcs.tsv)
#   make lists  write those two lists from the run in OUT

CELLS   ?= DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R
FLAVOUR ?= R
CORNER  ?= TT
NETLIST ?= extracted
JOBS    ?= $(shell nproc 2>/dev/null || echo 2)
OUT     ?= build
TCLSH   ?= tclsh

LIBS   := $(foreach c,$(CELLS),$(OUT)/lib/$(c)_$(CORNER).lib)
MERGED := $(OUT)/clash_$(FLAVOUR)_$(CORNER).lib
SRC    := $(wildcard lib/clash/*.tcl) $(wildcard lib/clash/*/*.tcl) $(wildcard templates/deck/*.sp)

.PHONY: all setup test unmet lists pspa clean
all: $(MERGED)

setup:
	@tools/setup.sh

$(OUT)/lib/%_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $* -flavour $(FLAVOUR) -corner $(CORNER) \
	    -netlist $(NETLIST) -out $(OUT) -jobs $(JOBS)

$(MERGED): $(LIBS)
	bin/clash merge -o $@ -name clash_$(FLAVOUR)_$(CORNER) $(LIBS)

# The plain netlist (no parasitics) is a second input whose misses are
# reported: its clock-to-output tables, compared with the kit's.  It is
# run for the study's cell alone (R), not for every cell of CELLS.
PLAIN := $(OUT)/plain/lib/DFFHQNx1_ASAP7_75t_R_$(CORNER).lib
$(OUT)/plain/lib/%_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $* -flavour $(FLAVOUR) -corner $(CORNER) \
	    -netlist plain -tables edge -out $(OUT)/plain -sim $(OUT)/sim -jobs $(JOBS)

# The other flavours of the study's cell: their clock-to-output tables go
# through the kit gate as R's do (OUT/<flavour>/lib, OUT/<flavour>/reports).
STUDY_CELL    := DFFHQNx1_ASAP7_75t
OTHER_FLAVOURS := L SL
FLAVOUR_LIBS  := $(foreach f,$(OTHER_FLAVOURS),$(OUT)/$(f)/lib/$(STUDY_CELL)_$(f)_$(CORNER).lib)
define FLAVOUR_RULE
$(OUT)/$(1)/lib/$(STUDY_CELL)_$(1)_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $(STUDY_CELL)_$(1) -flavour $(1) -corner $(CORNER) \
	    -netlist extracted -tables edge -out $(OUT)/$(1) -sim $(OUT)/sim -jobs $(JOBS)
endef
$(foreach f,$(OTHER_FLAVOURS),$(eval $(call FLAVOUR_RULE,$(f))))

# Ps/Pa against input slew for R, L and SL (build/reports/pspa*).
PSPA := $(OUT)/reports/pspa.tsv
$(PSPA): $(SRC) | setup
	bin/clash pspa -cell DFFHQNx1 -flavours "R L SL" -corner $(CORNER) \
	    -out $(OUT) -sim $(OUT)/sim -jobs $(JOBS)
pspa: $(PSPA)

test: $(MERGED) $(PLAIN) $(FLAVOUR_LIBS) $(PSPA)
	CLASH_LIB=$(MERGED) CLASH_OUT=$(OUT) CLASH_JOBS=$(JOBS) $(TCLSH) tests/all.tcl

# The unmet list, and the run judged against the committed lists
# (MISSES.tsv, tests/cases/written-arcs.tsv): exit 1 on a difference.
unmet:
	@$(TCLSH) tools/unmet.tcl $(OUT)

# Write the committed lists from the run in OUT (after make test).
lists:
	@$(TCLSH) tools/lists.tcl $(OUT)

clean:
	rm -rf $(OUT)
