* Lonchop test pin pull-downs
.subckt lonchop_pulldown VIN VSS RST_N TSCK TSDI
* Four 0.42/2 um devices in series on each pin sink about 13 uA from a pin held at VIN, a 13 mV
* drop across the tester's 1 kOhm, and hold an open pin within millivolts of VSS.
* A single long device (8 um and more) slowed every gate-level transient by ten times or more.
XMRST1 RST_N VIN RST1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRST2 RST1 VIN RST2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRST3 RST2 VIN RST3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRST4 RST3 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSCK1 TSCK VIN SCK1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSCK2 SCK1 VIN SCK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSCK3 SCK2 VIN SCK3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSCK4 SCK3 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDI1 TSDI VIN SDI1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDI2 SDI1 VIN SDI2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDI3 SDI2 VIN SDI3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDI4 SDI3 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lonchop_pulldown
