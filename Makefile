# CLASH: per-cell Liberty -> merged library, and the tests.
#   make        characterise the default cells (the flop DFFHQNx1 and the
#               latches DHLx1, enable high, and DLLx1, enable low; R, TT,
#               extracted netlist) on the kit's grid (7x7: input slews 5
#               to 320 ps, each cell's loads from the kit's Liberty) and
#               merge them into OUT/clash_R_TT.lib
#   make test   CI's fixed sample into OUT/sample (below), then every test
#               and gate (tests/all.tcl) on it
#   make pspa   the Ps/Pa-against-input-slew study alone
#   make bench  today's search against the one of BENCH_BASE, cold, one
#               cell at 3x3 (tools/bench.sh)
#   make unmet  the list of unmet figures of the sample; fails where the
#               run differs from the committed lists (MISSES.tsv,
#               tests/cases/written-arcs.tsv)
#   make lists  write those two lists from the sample run
#
# CI's fixed sample (the same on every run; make test):
#   - DFFHQNx1 whole (every arc: timing, constraints, min_pulse_width,
#     hidden power) on the kit's 7x7 grid: the 7x7 path end to end;
#   - DHLx1 and DLLx1 whole on the 3x3 sub-grid of the kit's index
#     (SUBGRID: slews 10 40 160 ps, loads 1.44 5.76 23.04 fF);
#   - DFFHQNx1's plain netlist, and its L and SL flavours, clock-to-output
#     tables (-tables edge) on the 3x3 sub-grid;
#   - the Ps/Pa study (7 slews, 5 to 320 ps).
# The ngspice cache (OUT/sim) is shared by make and make test.

CELLS   ?= DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R
FLAVOUR ?= R
CORNER  ?= TT
NETLIST ?= extracted
JOBS    ?= $(shell nproc 2>/dev/null || echo 2)
OUT     ?= build
SIM     ?= $(OUT)/sim
TCLSH   ?= tclsh

LIBS   := $(foreach c,$(CELLS),$(OUT)/lib/$(c)_$(CORNER).lib)
MERGED := $(OUT)/clash_$(FLAVOUR)_$(CORNER).lib
SRC    := $(wildcard lib/clash/*.tcl) $(wildcard lib/clash/*/*.tcl) $(wildcard templates/deck/*.sp)

.PHONY: all setup test unmet lists pspa bench clean
all: $(MERGED)

setup:
	@tools/setup.sh

$(OUT)/lib/%_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $* -flavour $(FLAVOUR) -corner $(CORNER) \
	    -netlist $(NETLIST) -out $(OUT) -sim $(SIM) -jobs $(JOBS)

$(MERGED): $(LIBS)
	bin/clash merge -o $@ -name clash_$(FLAVOUR)_$(CORNER) $(LIBS)

# --- CI's fixed sample (make test) -----------------------------------------
SAMPLE      := $(OUT)/sample
SUBGRID     := -slews "10 40 160" -loads "1.44 5.76 23.04"
FULL_CELLS  := DFFHQNx1_ASAP7_75t_R
SUB_CELLS   := DHLx1_ASAP7_75t_R DLLx1_ASAP7_75t_R
SAMPLE_LIBS := $(foreach c,$(FULL_CELLS) $(SUB_CELLS),$(SAMPLE)/lib/$(c)_$(CORNER).lib)
SAMPLE_MERGED := $(SAMPLE)/clash_$(FLAVOUR)_$(CORNER).lib

define SAMPLE_RULE
$(SAMPLE)/lib/$(1)_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $(1) -flavour $(FLAVOUR) -corner $(CORNER) \
	    -netlist $(NETLIST) $(2) -out $(SAMPLE) -sim $(SIM) -jobs $(JOBS)
endef
$(foreach c,$(FULL_CELLS),$(eval $(call SAMPLE_RULE,$(c),)))
$(foreach c,$(SUB_CELLS),$(eval $(call SAMPLE_RULE,$(c),$(SUBGRID))))

$(SAMPLE_MERGED): $(SAMPLE_LIBS)
	bin/clash merge -o $@ -name clash_$(FLAVOUR)_$(CORNER) $(SAMPLE_LIBS)

# The plain netlist (no parasitics) is a second input whose misses are
# reported: its clock-to-output tables, compared with the kit's.  It is
# run for the study's cell alone (R), not for every cell of CELLS.
PLAIN := $(SAMPLE)/plain/lib/DFFHQNx1_ASAP7_75t_R_$(CORNER).lib
$(SAMPLE)/plain/lib/%_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $* -flavour $(FLAVOUR) -corner $(CORNER) \
	    -netlist plain -tables edge $(SUBGRID) -out $(SAMPLE)/plain -sim $(SIM) -jobs $(JOBS)

# The other flavours of the study's cell: their clock-to-output tables go
# through the kit gate as R's do (SAMPLE/<flavour>/lib, .../reports).
STUDY_CELL    := DFFHQNx1_ASAP7_75t
OTHER_FLAVOURS := L SL
FLAVOUR_LIBS  := $(foreach f,$(OTHER_FLAVOURS),$(SAMPLE)/$(f)/lib/$(STUDY_CELL)_$(f)_$(CORNER).lib)
define FLAVOUR_RULE
$(SAMPLE)/$(1)/lib/$(STUDY_CELL)_$(1)_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $(STUDY_CELL)_$(1) -flavour $(1) -corner $(CORNER) \
	    -netlist extracted -tables edge $(SUBGRID) -out $(SAMPLE)/$(1) -sim $(SIM) -jobs $(JOBS)
endef
$(foreach f,$(OTHER_FLAVOURS),$(eval $(call FLAVOUR_RULE,$(f))))

# Ps/Pa against input slew for R, L and SL (SAMPLE/reports/pspa*).
PSPA := $(SAMPLE)/reports/pspa.tsv
$(PSPA): $(SRC) | setup
	bin/clash pspa -cell DFFHQNx1 -flavours "R L SL" -corner $(CORNER) \
	    -out $(SAMPLE) -sim $(SIM) -jobs $(JOBS)
pspa: $(PSPA)

test: $(SAMPLE_MERGED) $(PLAIN) $(FLAVOUR_LIBS) $(PSPA)
	CLASH_LIB=$(SAMPLE_MERGED) CLASH_OUT=$(SAMPLE) CLASH_SIM=$(SIM) CLASH_JOBS=$(JOBS) \
	    $(TCLSH) tests/all.tcl

# The unmet list, and the sample run judged against the committed lists
# (MISSES.tsv, tests/cases/written-arcs.tsv): exit 1 on a difference.
unmet:
	@$(TCLSH) tools/unmet.tcl $(SAMPLE)

# Write the committed lists from the sample run (after make test).
lists:
	@$(TCLSH) tools/lists.tcl $(SAMPLE)

# The benchmark (a figure, never a test): the default job cold for one
# cell at 3x3, with the search of BENCH_BASE and with this tree's.
BENCH_BASE ?= 7f91a75
BENCH_CELL ?= DFFHQNx1_ASAP7_75t_R
bench: | setup
	tools/bench.sh $(BENCH_BASE) $(BENCH_CELL) $(JOBS) $(OUT)/bench

clean:
	rm -rf $(OUT)
