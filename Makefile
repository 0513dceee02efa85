# bottomplate-kit: one target a view. build/ is the only output folder.
#   make signoff   build every cell, netlist and bench from source, then sign off
#   make test      the project's own tests (tcltest), ending in 'N passed, N failed'
SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEMRC := $(CURDIR)/xschem/xschemrc
BENCH_SCH := $(wildcard xschem/tb_*.sch)
BENCH_SPICE := $(patsubst xschem/%.sch,build/benches/%.spice,$(BENCH_SCH))
CONFIGS := primitives cspath regfile

.PHONY: all deps lock cells benches timing sizing views update-views test signoff characterise clean

all: cells benches timing sizing

# Tools this project needs; installs what Debian or PyPI can give, fails on the rest.
deps:
	@tclsh tests/tools.tcl

# Copies of the locked specification (never the pending list, which is the project's).
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Every primitive cell: build/mag, build/gds and build/views/{xschem,spice}.
cells: deps
	@mkdir -p build
	$(MAGIC) lib/build_cells.tcl < /dev/null > build/cells.log 2>&1 || { tail -30 build/cells.log; exit 1; }
	@grep -c '^built ' build/cells.log | sed 's/^/cells built: /'

# Benches netlisted from their xschem schematics.
benches: deps cells $(BENCH_SPICE)
build/benches/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/benches $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/benches -N $*.spice $< > build/benches/$*.xschem.log 2>&1 || { cat build/benches/$*.xschem.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$<: a symbol is missing (make update-views?)"; rm -f $@; exit 1; }

# The frame timing: chip sequences, control waveforms, the numbers table.
timing:
	@mkdir -p build/timing
	tclsh design/frame_timing.tcl -out build/timing

# Hand sizing of the path's blocks, one script a line (each writes its design/sizes/ file),
# then the path's budgets from the sizes files.
sizing:
	tclsh design/gm_sizing.tcl
	tclsh design/path_budget.tcl

# Copy freshly built symbols and netlists into views/ (committed; signoff's rebuilt
# check compares them with the next build).
update-views: cells
	rsync -r --delete build/views/xschem/ views/xschem/
	rsync -r --delete build/views/spice/ views/spice/

test: deps cells benches timing sizing
	tclsh tests/all.tcl

# Each configuration signed off whole; its last line decides (only SIGNOFF PASS is signed off,
# SIGNOFF OPEN means all that fails is on signoff/pending).
signoff: all
	@rc=0; for c in $(CONFIGS); do \
	  signoff run signoff/$$c.toml > build/signoff-$$c.log 2>&1; r=$$?; \
	  grep -v '^        note' build/signoff-$$c.log | cut -c1-400; [ $$r -eq 0 ] || rc=1; \
	done; \
	echo "== signoff/pending (open items)"; grep -v '^#' signoff/pending | grep -v '^ *$$'; exit $$rc

characterise: all
	@rc=0; for c in cspath_full regfile_full; do signoff run signoff/$$c.toml || rc=1; done; exit $$rc

clean:
	rm -rf build
