# ============================================================================
# Makefile   netlists, tests and sign-off of alloy-tooth
# ============================================================================
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(CELLS:%=build/xschem/%.spice)
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory'

.PHONY: all netlists sources layout layout-png channel test unit signoff clean

all: netlists sources layout

# ---------------------------------------------------------------- netlists
netlists: $(NETLIST)

# A parent netlist carries copies of its children, so every netlist follows
# every schematic. xschem exits 1 with no netlist where HOME has no .xschem
# folder.
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) | build/xschem
	@mkdir -p $(HOME)/.xschem
	$(XSCHEM) -o build/xschem $<
	@test -s $@ || { echo "no netlist for $<"; exit 1; }

build/xschem:
	mkdir -p $@

# ---------------------------------------------------------------- layout
# servo_core from its Magic script; GDS and logs stay in build/layout. Magic
# goes on after a script error, so the GDS is removed first and must exist.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/servo_core.gds

build/layout/servo_core.gds: layout/servo_core.tcl
	@mkdir -p build/layout
	rm -f $@
	$(MAGIC) layout/servo_core.tcl < /dev/null > build/layout/servo_core.log 2>&1
	@test -s $@ || { tail -20 build/layout/servo_core.log; echo "no layout from layout/servo_core.tcl"; exit 1; }
	@grep -h "^servo_core" build/layout/servo_core.log

# The layout picture for the README and the datasheet, through KLayout's
# Python module with the kit's layer colours.
layout-png: build/layout/servo_core.gds
	$${PYTHON_EXE:-python3} scripts/layout_png.py build/layout/servo_core.gds doc/servo_core_layout.png

# ---------------------------------------------------------------- bench sources
# The clock and tick PWL sources are committed; this remakes them after a
# change to their script, and tests/clock.test checks that they agree.
sources: benches/clock.inc

benches/clock.inc benches/tick.inc &: scripts/clock.tcl
	tclsh scripts/clock.tcl

# ---------------------------------------------------------------- main job
# The whole channel at the typical corner, with a plot of field and OUT.
channel: netlists
	@command -v gnuplot >/dev/null || { apt-get update && apt-get install -y --no-install-recommends gnuplot-nox; }
	signoff sim signoff/tooth_afe.toml channel --corner tt
	tclsh scripts/plot_channel.tcl build/signoff/tooth_afe.sim.channel/spec/channel/tt doc/channel_tt.png

# ---------------------------------------------------------------- tests
unit:
	tclsh tests/all.tcl

signoff: netlists layout
	@for config in signoff/*.toml; do \
	    case $$config in *.limits.toml) continue;; esac; \
	    signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "--- signoff/pending"
	@cat signoff/pending

clean:
	rm -rf build
