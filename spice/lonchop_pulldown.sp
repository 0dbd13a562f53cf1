* Lonchop test pin pull-downs
.subckt lonchop_pulldown VIN VSS RST_N TSCK TSDI
* l = 20 um sinks about 5 uA from a pin held at VIN, a 5 mV drop across the tester's 1 kOhm,
* and still holds an open pin within millivolts of VSS against junction leakage
XMRST RST_N VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSCK TSCK VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSDI TSDI VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lonchop_pulldown
