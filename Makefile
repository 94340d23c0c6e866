# CLASH: per-cell Liberty -> merged library, and the tests.
#   make        characterise the default cell (DFFHQNx1_ASAP7_75t_R, R, TT,
#               extracted netlist) and merge the library
#   make test   the same, then every test and gate (tests/all.tcl)

CELLS   ?= DFFHQNx1_ASAP7_75t_R
FLAVOUR ?= R
CORNER  ?= TT
NETLIST ?= extracted
JOBS    ?= $(shell nproc 2>/dev/null || echo 2)
OUT     ?= build
TCLSH   ?= tclsh

LIBS   := $(foreach c,$(CELLS),$(OUT)/lib/$(c)_$(CORNER).lib)
MERGED := $(OUT)/clash_$(FLAVOUR)_$(CORNER).lib
SRC    := $(wildcard lib/clash/*.tcl) $(wildcard templates/deck/*.sp)

.PHONY: all setup test unmet clean
all: $(MERGED)

setup:
	@tools/setup.sh

$(OUT)/lib/%_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $* -flavour $(FLAVOUR) -corner $(CORNER) \
	    -netlist $(NETLIST) -out $(OUT) -jobs $(JOBS)

$(MERGED): $(LIBS)
	bin/clash merge -o $@ -name clash_$(FLAVOUR)_$(CORNER) $(LIBS)

# The plain netlist (no parasitics) is a second input whose misses are
# reported: its clock-to-output tables, compared with the kit's.
PLAIN := $(foreach c,$(CELLS),$(OUT)/plain/lib/$(c)_$(CORNER).lib)
$(OUT)/plain/lib/%_$(CORNER).lib: $(SRC) | setup
	bin/clash characterise -cell $* -flavour $(FLAVOUR) -corner $(CORNER) \
	    -netlist plain -tables edge -out $(OUT)/plain -sim $(OUT)/sim -jobs $(JOBS)

test: $(MERGED) $(PLAIN)
	CLASH_LIB=$(MERGED) CLASH_OUT=$(OUT) CLASH_JOBS=$(JOBS) $(TCLSH) tests/all.tcl

unmet:
	@$(TCLSH) tools/unmet.tcl $(OUT)

clean:
	rm -rf $(OUT)
