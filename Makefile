# ----------------------------------------------------------------------------
# Makefile  Build, test and sign off the delay line
# ----------------------------------------------------------------------------
SHELL     := /bin/bash
KIT       ?= ihp-sg13g2
TCLSH     ?= tclsh
MONTAGE    = $(TCLSH) bin/montage
MAGICRC    = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC   = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
JOBS      ?= $(shell nproc)
PYTHON_EXE ?= /opt/eda/bin/python3
CELLS      = gdc tbuf vcdl loopcap cp pfd dll
LOGIC      = logic_inv logic_inv4 logic_nand2 logic_nand3 logic_nor2 logic_tg logic_tinv logic_tiehi logic_starve
LINE       = gdc tbuf vcdl
LAYOUTS    = loopcap cp
MAGIC      = magic -dnull -noconsole -rcfile $(MAGICRC)

export PDK_ROOT ?= /opt/pdk
export PDK      = ihp-sg13g2

.PHONY: all setup characterise cell dll schematic netlist layout layout-line rules signoff check-cell check-cp cp-bench test regenerated clean

# ----------------------------------------------------------------------------
# Main job
# ----------------------------------------------------------------------------
all: setup characterise cell dll netlist layout rules signoff check-cell cp-bench check-cp

# xschem needs a home folder of its own, or parallel runs exit without a netlist
setup:
	@mkdir -p $(HOME)/.xschem build

characterise: setup
	$(MONTAGE) characterise -kit $(KIT) -jobs $(JOBS)

cell:
	$(MONTAGE) size cell -kit $(KIT) -td 312.5p -vdd 1.2 -fanout 1 -objective area

dll:
	$(MONTAGE) size dll -stages 16 -fref 200e6 -cell cells/gdc.tcl

# ----------------------------------------------------------------------------
# Schematics and netlists
# ----------------------------------------------------------------------------
schematic:
	$(MONTAGE) bench cells

netlist: setup schematic
	@mkdir -p build/xschem
	for cell in $(CELLS); do \
	  xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl "set top_subckt 1; set lvs_netlist 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem" \
	    -o build/xschem -N $$cell.spice xschem/$$cell.sch || exit 1; \
	  test -s build/xschem/$$cell.spice || exit 1; \
	done

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
# The open-loop line first: the planted fault no_dummy builds it alone,
# because the locked line's generator cannot place a line without its end
# dummy
layout-line:
	@mkdir -p build/gds
	for cell in $(LINE); do \
	  $(MAGIC) layout/$$cell.tcl </dev/null || exit 1; \
	  test -s build/gds/$$cell.gds || exit 1; \
	done

layout: layout-line
	for cell in $(LAYOUTS); do \
	  $(MAGIC) layout/$$cell.tcl </dev/null || exit 1; \
	  test -s build/gds/$$cell.gds || exit 1; \
	done
	$(MAGIC) layout/logic.tcl </dev/null
	test -s build/logic/logic.lef
	ROUTE_THREADS=$(JOBS) openroad -exit layout/pfd_route.tcl
	$(MAGIC) layout/pfd.tcl </dev/null
	test -s build/gds/pfd.gds
	$(MAGIC) layout/dll.tcl </dev/null
	test -s build/gds/dll.gds

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
# Row, pitch and dummies of the drawn line, guard ring of the loop capacitor
rules: layout
	$(PYTHON_EXE) tools/layout_rules.py build/gds/vcdl.gds
	$(PYTHON_EXE) tools/layout_rules.py build/gds/loopcap.gds
	$(PYTHON_EXE) tools/layout_rules.py build/gds/dll.gds

signoff:
	signoff run signoff/dll.toml -j $(JOBS)

# Predicted cell delay at tt against the extracted cell in the sweep fixture
check-cell: netlist layout
	signoff extract signoff/dll.toml gdc tbuf
	$(MONTAGE) check cell -extracted build/extracted/gdc.spice -tap build/extracted/tbuf.spice

# Net charge per cycle of the extracted pump; the last line says pass or fail
check-cp: netlist layout
	signoff extract signoff/dll.toml cp
	$(MONTAGE) check cp -extracted build/extracted/cp.spice

# Net charge of the charge pump per cycle at each corner's lock VCTRL
cp-bench:
	$(TCLSH) benches/cp.tcl -jobs $(shell n=$$(nproc); echo $$(( n > 4 ? 4 : (n > 1 ? n - 1 : 1) )))

test: setup
	$(TCLSH) tests/all.tcl

# Committed generated files against a fresh run of their generators
regenerated: setup
	@mkdir -p build/regenerated
	$(MONTAGE) characterise -kit $(KIT) -jobs $(JOBS) -out build/regenerated/char
	diff -r char/$(KIT) build/regenerated/char
	$(MONTAGE) size cell -kit $(KIT) -td 312.5p -vdd 1.2 -fanout 1 -objective area \
	  -out build/regenerated/gdc.tcl -predict build/regenerated/vcdl.predict.csv
	tail -n +2 cells/gdc.tcl | diff - <(tail -n +2 build/regenerated/gdc.tcl)
	diff design/vcdl.predict.csv build/regenerated/vcdl.predict.csv
	$(MONTAGE) size dll -stages 16 -fref 200e6 -cell cells/gdc.tcl \
	  -out build/regenerated/dll.tcl -predict build/regenerated/dll.predict.csv
	tail -n +2 design/dll.tcl | diff - <(tail -n +2 build/regenerated/dll.tcl)
	diff design/dll.predict.csv build/regenerated/dll.predict.csv
	$(MONTAGE) bench cells -cell cells/gdc.tcl -out build/regenerated
	for cell in $(CELLS) $(LOGIC); do \
	  diff xschem/$$cell.sch build/regenerated/$$cell.sch || exit 1; \
	  diff xschem/$$cell.sym build/regenerated/$$cell.sym || exit 1; \
	done

clean:
	rm -rf build
