* Lonchop bias distribution
.subckt lonchop_bias VIN VSS IBIAS EA_TAIL EA_PB EA_NB EA_REP BUF_IB TBUF_IB BT

* flat reference from the 1 uA input
* long L for mirror accuracy and output resistance
* The PMOS diode and each of its copies are two equal units, so the ratios and the binned models hold and the
* diode needs about 35 mV less V_SG than one unit would (1.25 V at ss_cold), which lets the bias start lower in VIN.
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 PREF IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP0A PREF PREF VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0B PREF PREF VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica sink, 2.5 uA
* 1 mA times the replica's 2 um over the pass device's 640 um is 3.125 uA. The V_R network in lonchop_drv draws
* the rest from the replica node, about 0.6 uA at tt (0.3 uA at ss_cold, 0.9 uA at ff_hot).
XMN2 EA_REP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* NMOS cascode bias, 5 uA
* At 2 uA the EA's NMOS mirror left saturation at ff_hot, where its own current rises to 4 uA; 4 uA lifted
* its V_DS by about 0.15 V, and 5 uA keeps it in saturation over the ff_hot mismatch samples of the ripple
* bench.
XMP1A EA_NB PREF VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMP1B EA_NB PREF VIN VIN sky130_fd_pr__pfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* flat sources, 2 uA each
XMP2A BUF_IB PREF VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP2B BUF_IB PREF VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the test buffer's copy carries nothing while that buffer is disabled
XMP3A TBUF_IB PREF VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMP3B TBUF_IB PREF VIN VIN sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* constant-gm core
* lvt in weak inversion like the error amplifier's pair, so gm_in follows 1/R_B
XMC1 NCORE NCORE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* K = 8 as eight repeated units
XMC2A PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2B PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2C PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2D PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2E PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2F PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2G PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMC2H PCORE NCORE RS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
* R_B, same material as R_EA; 37 um segments set the core to 2 uA at tt
XRB1 RS RB1 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=1.41 l=37
XRB4 RB3 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=37
* 1:1 PMOS mirror, 2 uA units of W 4 L 2
XMC3 PCORE PCORE VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC4 NCORE PCORE VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* core start-up, released by the core's current
* XMS1 copies the core's PMOS current at 0.20 (0.21 at ss_cold) and XMS2 sinks 0.16 of IBIAS (0.14 at ss_cold,
* 0.18 at ff_hot), so SUP rises once the core carries 0.8 uA at tt, 0.66 uA at ss_cold and 0.91 uA at ff_hot: 40,
* 45 and 33 % of the core's own current there. Below that SUP is low and XMS3 feeds NCORE from VIN.
* Running, SUP sits 50 mV below VIN and XMS2's 0.17 uA is the start-up's whole current.
* The former start-up tied PCORE to NCORE until an lvt sense device on NCORE pulled SUP low; at -40 C that
* held the core below its current, and VOUT out of its band, up to VIN = 1.59 V.
XMS1 SUP PCORE VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 SUP IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMS3 NCORE SUP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42

* constant-gm outputs
* EA tail, 1.35 units sourced into the amplifier's 6:1 mirror
* 2.7 uA sets the pair's gm and with it the amplifier's gain, 88 at tt, where the loop crosses at 0.63 MHz at
* 10 mA and 200 mOhm
XMT1 EA_TAIL PCORE VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 EA_TAIL PCORE VIN VIN sky130_fd_pr__pfet_01v8 w=1.4 l=2 ad=0.41 as=0.41 pd=3.38 ps=3.38
* folding bias, 2.67 units sunk
* The folding sources carry 16 uA against the pair's 8.25 uA, so the cascodes run near 7.75 uA. At 2 uA their low
* gm let the cascode sources part by 15 mV at 10 mA, and each chopper swap recharged the folding nodes.
XMF1 EA_PB NCORE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF2 EA_PB NCORE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMF3 EA_PB NCORE VSS VSS sky130_fd_pr__nfet_01v8_lvt w=13.3 l=2 ad=3.86 as=3.86 pd=27.18 ps=27.18

* bias test node
* half a unit into a half-width copy of XMC1, so BT sits at NCORE without loading the core
XMB1 BT PCORE VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2 BT BT VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
CW1 PCORE VSS 20f
CW2 NCORE VSS 20f
.ends lonchop_bias
