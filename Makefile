# Lonchop
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

.PHONY: regulation ea_open crossings layout layout_png test pytest signoff ci_profile

# Run the regulator's main bench at one corner
regulation:
	signoff sim signoff/lonchop.toml regulation --corner $(CORNER)

# Run the error amplifier's open-loop bench by hand, with mismatch samples of its own
ea_open:
	mkdir -p build/blocks
	printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > build/blocks/.spiceinit
	sed -e 's|$$PDK_ROOT|$(PDK_ROOT)|' -e 's|\.\./spice/|$(CURDIR)/spice/|' benches/ea_open.sp > build/blocks/ea_open.sp
	cd build/blocks && ngspice -b ea_open.sp

# Run each block's shortest bench once at the corner crossings, outside CI
CROSSINGS := ss_hot,ff_cold,ff_hot_low,ff_hot_res_high,ss_cold_res_low
CROSSING_BENCHES := headroom regulation startup startup_slow loop_ac ripple buffer_dc buffer_ac tbuf_ac atest_leak clkgen
crossings:
	mkdir -p build
	signoff sim signoff/crossings/lonchop.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(shell nproc) --out build/crossings 2>&1 | tee build/crossings.log

# Draw the error amplifier's layout. Magic exits with 0 after a script error,
# so the old GDS is removed first and the new one looked for afterwards.
layout:
	mkdir -p build/layout
	rm -f build/layout/lonchop_ea.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/lonchop_ea.tcl < /dev/null | grep -v '^Diagnostic'
	test -s build/layout/lonchop_ea.gds

# Redraw the layout snapshot in doc/
layout_png: layout
	klayout -zz -r layout/snapshot.py

# Print the CPU time of each bench, check and fault of the last sign-off run
ci_profile:
	python3 doc/run_times.py build/signoff

# Run the unit tests, then the whole sign-off on every configuration
test: pytest signoff

pytest:
	python3 -m pytest -v tests

signoff: layout flow
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# Test controller
.PHONY: tctl flow controller_sim

# Build the routed controller and its SPICE netlist
flow:
	flow/flow.sh


# Run the controller's three benches at the typical corner
controller_sim: flow
	signoff sim signoff/lonchop.toml controller_sim controller_reset controller_flow --corner tt -j 2 --out build/tctl_sim

# Shift one frame into the routed netlist in ngspice
tctl: flow
	mkdir -p build/tctl_gate
	printf 'set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n' > build/tctl_gate/.spiceinit
	sed -e 's|$$PDK_ROOT|$(PDK_ROOT)|' -e 's|\.\./build/|$(CURDIR)/build/|' tb/tctl_gate.sp > build/tctl_gate/tctl_gate.sp
	cd build/tctl_gate && /usr/bin/time -f 'run time %e s' ngspice -b tctl_gate.sp > tctl_gate.log
	grep -v 'Reference value' build/tctl_gate/tctl_gate.log | grep ' = '
