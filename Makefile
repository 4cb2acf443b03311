CELLS := bootsw cdac drv drvmid drvlow cmp slice head refcap vddcap
KIT := ihp-sg13g2
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(KIT)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LAYOUTS := cmp slice drv
MAGICRC := $(PDK_ROOT)/$(KIT)/libs.tech/magic/ihp-sg13g2.magicrc
CONFIGS := $(wildcard signoff/*.toml)
RUNS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlist layout layout-plots sim sampler drivers crossings unit signoff test datasheet clean

all: netlist

netlist: $(NETLISTS)

# xschem wants $HOME/.xschem, and runs started in the same second can exit 1 without undo_type memory
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym)
	@mkdir -p build/netlist "$(HOME)/.xschem"
	cd xschem && PDK=$(KIT) xschem --rcfile $(XSCHEMRC) -n -s -q -x -o ../build/netlist \
	  --tcl 'set undo_type memory' $*.sch
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# magic leaves no error status, so a layout counts only when its script wrote the GDS
layout: $(LAYOUTS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.tcl layout/draw.tcl
	@rm -rf build/gds/$* && mkdir -p build/gds/$*
	@rm -f $@
	cd build/gds/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null >magic.log 2>&1
	@test -s build/gds/$*/$*.gds || { cat build/gds/$*/magic.log; echo "magic wrote no GDS for $*"; exit 1; }
	@! grep -E '^(Error|Tcl error)|error while' build/gds/$*/magic.log || { echo "magic reported errors for $*"; exit 1; }
	mv build/gds/$*/$*.gds $@

# pictures of the drawn cells for the documents, outside CI
PYTHON_EXE ?= python3
layout-plots: layout
	for cell in $(LAYOUTS); do \
	  $(PYTHON_EXE) scripts/plot_layout.py build/gds/$$cell.gds $$cell doc/plots/$${cell}_layout.png; \
	done

xschem/cdac.sch xschem/cdac.sym &: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py xschem

sim: netlist layout
	$(PYTHON) -m epistep.sim --corner tt --out build/sim

sampler: build/netlist/bootsw.spice
	signoff sim benches/sampler.toml sampler --corner tt
	signoff sim benches/sampler.toml sampler --corner ss_cold
	signoff sim benches/sampler.toml sampler --corner ff_hot

drivers: build/netlist/cdac.spice build/netlist/drvmid.spice build/netlist/drvlow.spice
	signoff sim benches/drivers.toml drivers --corner tt
	signoff sim benches/drivers.toml drivers --corner ss_cold
	signoff sim benches/drivers.toml drivers --corner ff_hot

# the datasheet's figure tables and plots from the signoff run of a checkout (this one by default)
RUN ?= .
datasheet:
	$(PYTHON) scripts/datasheet.py --run $(RUN)

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in $(RUNS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: netlist layout unit signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# each block's shortest bench once at the crossings of the ranges, outside CI
CROSSINGS := ff_hot_low ss_bcs_cold ff_wcs_hot
CROSSING_BENCHES := delay offset noise reference balance sampler bootstart wake setup
crossings: netlist layout
	@for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $$corner; \
	done; done
