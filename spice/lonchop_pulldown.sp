* Lonchop test pin and command pull-downs
.subckt lonchop_pulldown VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS
* Poly resistors, not NMOS, so that an open pin is held at VSS from the start of the VIN ramp.
* An NMOS with its gate at VIN is off below its threshold and let open RST_N rise to 0.39 V.
* 0.35/155 um of res_high_po is about 150 kOhm, 13 uA from a pin driven to 1.95 V. res_high_po rather than
* res_xhigh_po, whose ngspice model is a behavioural resistor and slows every bench of the test pins.
XRRST RST_N VSS VSS sky130_fd_pr__res_high_po w=0.35 l=155
XRSCK TSCK VSS VSS sky130_fd_pr__res_high_po w=0.35 l=155
XRSDI TSDI VSS VSS sky130_fd_pr__res_high_po w=0.35 l=155

* About 500 kOhm on each command net holds it low while VIN is below the controller's working supply,
* where the flip-flops' outputs only leak. It draws 4 uA from a bit set in test mode and nothing in mission mode.
XRMEN MUX_EN VSS VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRSEL1 SEL1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRSEL0 SEL0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=530
XRCDIS CHOP_DIS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=530
.ends lonchop_pulldown
