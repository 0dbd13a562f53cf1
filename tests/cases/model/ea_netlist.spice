* Excerpt in the form of an extracted amplifier
.subckt lonchop_ea VIN VSS REF FB EO P1 P1B P2 P2B ITAIL IPB INB VR
X0 db gb tail VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X4 da ga tail VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.35
X19 tail ga da VSS sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X13 FB P2 ga VSS sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X20 gb P2B gm VSS sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X29 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=0 ps=0 w=10 l=0.35
X2 VSS x nb VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=2
X34 net_1 EO VSS sky130_fd_pr__res_high_po_0p35 l=50
X53 net_1 net_2 VSS sky130_fd_pr__res_high_po_0p35 l=50
X105 VR net_2 VSS sky130_fd_pr__res_high_po_0p35 l=50
X36 net_3 nbd VSS sky130_fd_pr__res_high_po_0p35 l=60
.ends lonchop_ea
.subckt lonchop_buf VIN VSS INP INN OUT EN IB
XM12 x ga tail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2
.ends lonchop_buf
