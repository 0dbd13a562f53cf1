* Lonchop chopper clock generator
.subckt lonchop_clkgen VIN VSS CLK CHOP_DIS P1 P1B P2 P2B

* invert CHOP_DIS, minimum size
XMDP disb CHOP_DIS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN disb CHOP_DIS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate CLK with CHOP_DIS, buffer minimum size
* long CLK gates limit the crowbar current of the 2 ns input edge
XMI1P clkb CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P clkb disb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1N clkb CLK nand VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2N nand disb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP clka clkb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN clka clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 nor, fed back from phase 2, minimum gates
* The pull-up runs through 180 kOhm, so only the rising edge is slow and it sets the dead time.
XM1AP u1a clka VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1BP u1b fb2 u1a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR1 u1b n1 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XM1AN n1 clka VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1BN n1 fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 receiver
* The starved pull-down puts the threshold near VIN - |Vtp|, which is lower at the slow cold
* corner and so narrows the dead-time spread.
XM1RP x1 n1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1RN x1 n1 r1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1RS r1 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 1 feedback and complement
* The 1 um nmos pulls fb1 down early, so P1B rises with P1 falling.
XM1SP fb1 x1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1SN fb1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 1 drivers, kept small for the current budget
XM1DP P1 x1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1DN P1 x1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1CP P1B fb1 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM1CN P1B fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 nor, fed back from phase 1, sized as phase 1
XM2AP u2a clkb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2BP u2b fb1 u2a VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 u2b n2 VSS sky130_fd_pr__res_high_po w=0.35 l=180
XM2AN n2 clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2BN n2 fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 receiver, starved as phase 1
XM2RP x2 n2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2RN x2 n2 r2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2RS r2 VIN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phase 2 feedback and complement, as phase 1
XM2SP fb2 x2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2SN fb2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* phase 2 drivers, kept small for the current budget
XM2DP P2 x2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2DN P2 x2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2CP P2B fb2 VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2CN P2B fb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends lonchop_clkgen
