# Build and sign-off of bottomplate-kit (one target a view, all output in build/)
SHELL := /bin/bash
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
XSCHEMRC := $(CURDIR)/xschem/xschemrc
BENCH_SCH := $(wildcard xschem/tb_*.sch)
BENCH_SPICE := $(patsubst xschem/%.sch,build/benches/%.spice,$(BENCH_SCH))
BLOCK_SCH := $(filter-out $(BENCH_SCH),$(wildcard xschem/*.sch))
BLOCK_SPICE := $(patsubst xschem/%.sch,build/schematic/%.spice,$(BLOCK_SCH))
CONFIGS := primitives cspath regfile
JOBS ?= $(shell nproc)

.PHONY: all deps lock cells cell benches timing gmid sizing views update-views test signoff characterise clean

all: cells benches timing gmid sizing

# Tools the project needs (installs what apt or pip can give, fails naming the rest)
deps:
	@tclsh tests/tools.tcl

# Copies of the locked specification, never the project's pending list
lock:
	rsync -rl --exclude pending ../shared/lock/ .

# Every listed cell: build/mag, build/gds and build/views/{xschem,spice}
cells: deps
	@mkdir -p build
	$(MAGIC) lib/build_cells.tcl < /dev/null > build/cells.log 2>&1 || { tail -30 build/cells.log; exit 1; }
	@grep -c '^built ' build/cells.log | sed 's/^/cells built: /'

# One cell of your own size into OUT/{mag,gds,xschem,spice}, never build/ or views/, e.g.
#   make cell GEN=tgate NAME=mytg OUT=mycells ARGS="-wn 0.84 -wp 1.68"
cell: export BPK_CELL_GEN = $(GEN)
cell: export BPK_CELL_NAME = $(NAME)
cell: export BPK_CELL_OUT = $(OUT)
cell: export BPK_CELL_ARGS = $(ARGS)
cell: deps
	@log=$$(mktemp); $(MAGIC) lib/make_cell.tcl < /dev/null > $$log 2>&1; rc=$$?; \
	  grep -E '^(wrote|make cell:)' $$log || tail -20 $$log; rm -f $$log; exit $$rc

# Benches netlisted from their xschem schematics (the symbols bring the cells' netlists), and
# each block's schematic as its own subcircuit, which signoff judges until the layout exists
benches: deps cells $(BLOCK_SPICE) $(BENCH_SPICE)
build/schematic/%.spice: xschem/%.sch xschem/xschemrc $(wildcard views/xschem/*.sym)
	@mkdir -p build/schematic $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/schematic -N $*.spice $< > build/schematic/$*.xschem.log 2>&1 || { cat build/schematic/$*.xschem.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* for $<"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$<: a symbol is missing (make update-views?)"; rm -f $@; exit 1; }

build/benches/%.spice: xschem/%.sch xschem/xschemrc $(wildcard views/xschem/*.sym) $(wildcard xschem/*.sym) $(BLOCK_SCH)
	@mkdir -p build/benches $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	  -o build/benches -N $*.spice $< > build/benches/$*.xschem.log 2>&1 || { cat build/benches/$*.xschem.log; exit 1; }
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$<: a symbol is missing (make update-views?)"; rm -f $@; exit 1; }

# Frame timing (chip sequences, control waveforms, the numbers table)
timing:
	@mkdir -p build/timing
	tclsh design/frame_timing.tcl -out build/timing

# gm/Id tables of the kit's devices at the path's corners (committed; rebuilt when the
# generator or the corners change, a few seconds of ngspice).
GMID_TABLES := $(foreach d,nfet pfet,$(foreach c,tt ss ff,design/gmid/$(d)_$(c).tsv))
gmid: $(GMID_TABLES)
$(GMID_TABLES) &: design/gmid_tables.tcl signoff/cspath.limits.toml
	tclsh design/gmid_tables.tcl

# Hand sizing of the path's blocks, one script a line (each writes its design/sizes/ file),
# then the path's budgets from the sizes files. The OTA reads the transconductor's swing, and
# the transconductor's schematics are drawn from its sizes.
sizing: gmid
	tclsh design/gm_sizing.tcl
	tclsh design/gm_schematic.tcl
	tclsh design/ota_sizing.tcl
	tclsh design/path_budget.tcl

# Fresh symbols and netlists into views/, which is committed and compared with the next build
update-views: cells
	rsync -r --delete build/views/xschem/ views/xschem/
	rsync -r --delete build/views/spice/ views/spice/

test: deps cells benches timing gmid sizing
	tclsh tests/all.tcl

# Each configuration is signed off whole and its spec table printed, then come the open items
# and one verdict line a configuration. Only SIGNOFF PASS is signed off, and SIGNOFF OPEN means
# that all that fails is on signoff/pending.
signoff: all
	@rc=0; for c in $(CONFIGS); do \
	  echo "== signoff $$c (log build/signoff-$$c.log)"; \
	  signoff run -j $(JOBS) signoff/$$c.toml > build/signoff-$$c.log 2>&1 || rc=1; \
	  grep -v '^        note' build/signoff-$$c.log | cut -c1-400; \
	  table=build/signoff/$$c/spec/table.md; \
	  if [ -s $$table ]; then echo "== $$c spec table"; cat $$table; fi; \
	done; \
	echo "== open items (signoff/pending)"; grep -v '^#' signoff/pending | grep -v '^ *$$'; \
	echo "== verdicts"; for c in $(CONFIGS); do \
	  verdict=$$(tail -n 1 build/signoff-$$c.log); \
	  case "$$verdict" in SIGNOFF*) ;; *) verdict="$$c: no verdict (see build/signoff-$$c.log)"; rc=1;; esac; \
	  echo "$$verdict"; \
	done; exit $$rc

characterise: all
	@rc=0; for c in cspath_full regfile_full; do signoff run -j $(JOBS) signoff/$$c.toml || rc=1; done; exit $$rc

clean:
	rm -rf build
