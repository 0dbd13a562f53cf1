* Lonchop test mux
.subckt lonchop_mux VIN VSS VOUT FB PG BT MUX_EN SEL1 SEL0 TB_IN TB_OUT TB_EN ATEST

* select inversion
XMNS0 SEL0B SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS0 SEL0B SEL0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNS1 SEL1B SEL1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPS1 SEL1B SEL1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* decode, low active
XMNDVA OFFV MUX_EN DV1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDVB DV1 SEL1B DV2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDVC DV2 SEL0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDVA OFFV MUX_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDVB OFFV SEL1B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDVC OFFV SEL0B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDFA OFFF MUX_EN DF1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDFB DF1 SEL1B DF2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDFC DF2 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDFA OFFF MUX_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDFB OFFF SEL1B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDFC OFFF SEL0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDPA OFFP MUX_EN DP1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDPB DP1 SEL1 DP2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDPC DP2 SEL0B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDPA OFFP MUX_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDPB OFFP SEL1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDPC OFFP SEL0B VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDBA OFFB MUX_EN DB1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDBB DB1 SEL1 DB2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNDBC DB2 SEL0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDBA OFFB MUX_EN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDBB OFFB SEL1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPDBC OFFB SEL0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* test buffer enable
XMNTA TBN OFFF TE1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNTB TE1 OFFP TE2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNTC TE2 OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPTA TBN OFFF VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPTB TBN OFFP VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPTC TBN OFFB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNTE TBOFF TBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPTE TBOFF TBN VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMNTF TB_EN TBOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPTF TB_EN TBOFF VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* break-before-make gate drivers
* weak L = 4 pull-ups on GN and pull-downs on GP turn each switch on in about 10 ns and off in under 1 ns
XMNGV GNV OFFV VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPGV GNV OFFV VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNHV GPV GNV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPHV GPV GNV VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNGF GNF OFFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPGF GNF OFFF VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNHF GPF GNF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPHF GPF GNF VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNGP GNP OFFP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPGP GNP OFFP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNHP GPP GNP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPHP GPP GNP VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNGB GNB OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPGB GNB OFFB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNHB GPB GNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPHB GPB GNB VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
XMNGT GNT TBOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMPGT GNT TBOFF VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNHT GPT GNT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPHT GPT GNT VIN VIN sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94

* VOUT T-switch; at 1.6 V the NMOS is off at 1.2 V, so the 60 um PMOS carries the reading
XMNAV VOUT GNV MV VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPAV VOUT GPV MV VIN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=121 ps=121
XMNSV MV OFFV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBV MV GNV NA VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPBV MV GPV NA VIN sky130_fd_pr__pfet_01v8 w=60 l=0.15 ad=17.4 as=17.4 pd=121 ps=121
* FB T-switch, minimum width and L 0.5 so its leakage off FB stays in the pA range at 105 C
XMNAF FB GNF MF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPAF FB GPF MF VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSF MF OFFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBF MF GNF TB_IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPBF MF GPF TB_IN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* PG T-switch, small like FB's
XMNAP PG GNP MP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPAP PG GPP MP VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSP MP OFFP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBP MP GNP TB_IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPBP MP GPP TB_IN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* bias T-switch, small like FB's
XMNAB BT GNB MB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPAB BT GPB MB VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNSB MB OFFB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBB MB GNB TB_IN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPBB MB GPB TB_IN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* test buffer output resistor and T-switch
* The PMOS are lvt because at 1.6 V and -40 C at ss a standard pair leaves a dead band around
* 0.8 to 1.0 V, where the 1 uA into the tester's 1 MOhm dropped 184 mV across the switch.
* about 1.7 kOhm isolates the buffer from the 50 pF tester, for 72 deg or more of margin; it reads 0.2 % low into 1 MOhm
XRTB TB_OUT TBR VSS sky130_fd_pr__res_high_po w=0.35 l=1.75
XMNAT TBR GNT MT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPAT TBR GPT MT VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMNST MT TBOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMNBT MT GNT NA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPBT MT GPT NA VIN sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* test buffer input shunt
XMNSI TB_IN TBOFF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* series resistor, 0.4 kOhm
XRS NA ATEST VSS sky130_fd_pr__res_high_po w=5.73 l=6

* pad clamps
* off MOS diodes, L 0.5 for low leakage at 105 C
XMCN ATEST VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMCP ATEST VIN VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.6 ps=40.6

* wire load estimate
CWNA NA VSS 50f
CWTB TB_IN VSS 10f
.ends lonchop_mux
