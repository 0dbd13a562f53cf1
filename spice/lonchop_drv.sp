* Lonchop pass-gate driver
.subckt lonchop_drv VIN VSS EO PG PGF VR IB IREP

* bias input
* 2 uA in 1/2 um unit fingers, moderate inversion for matching
XM4 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74

* pmos bias, two units for 1 uA
XM8 bp IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM9 bp bp VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* tails, 1.5 uA each, three units
XM10 tp bp VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM11 tn IB VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* nmos pair, upper input range
* weak inversion, 10 um^2 each for offset
XM12 x EO tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XM13 y inn tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* pmos pair, lower input range
* 20 um^2 each for offset, well on the tail to lower V_SG
XM14 pl EO tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM15 pr inn tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* fold the pmos pair currents into the load nodes
* 8 um^2 each for offset
XM16 pl pl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17 y pl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 pr pr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM19 x pr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load mirror
* lvt and 16 um^2, so the nmos pair stays saturated with EO near VIN
XM20 y y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM21 x y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* output stage, 10 uA class A
* W 40 gives the gm for a pass-gate pole near 10 MHz and pulls PG to within 15 mV of VIN.
* Keep L at 1 um: at L 0.35 this lvt conducts 10 uA at V_SG = 0 at ff_hot and the first stage saturates.
XM22 PG x VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
* five times the bias diode, 10 uA standing
XM23 PG IB VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=3.19 pd=25.8 ps=28.38

* miller compensation
* 0.52 pF; 41 kOhm puts the zero in the left half plane
XR1 x cz VSS sky130_fd_pr__res_high_po w=0.35 l=40
XC1 cz PG sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* feedback network, PG = 2.04 EO - 0.417 VIN
* The VIN divider is twelve 60 um units over eight (61 kOhm a unit at tt), so R1 is 4.8 units (0.29 MOhm) and
* the feedback resistor R2 five units. With the pass gate at VIN this leaves VIN - EO = 0.305 VIN, 88 mV more than
* an even divider at 1.6 V, for the amplifier's output cascode when hot.
* The divider draws 1.5 uA at tt.
XRUP0 VIN up1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP1 up1 up2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP2 up2 up3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP3 up3 up4 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP4 up4 up5 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP5 up5 up6 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP6 up6 up7 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP7 up7 up8 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP8 up8 up9 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP9 up9 up10 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP10 up10 up11 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRUP11 up11 inn VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN0 inn dn1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN1 dn1 dn2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN2 dn2 dn3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN3 dn3 dn4 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN4 dn4 dn5 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN5 dn5 dn6 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN6 dn6 dn7 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRDN7 dn7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRFB0 PGF fb1 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRFB1 fb1 fb2 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRFB2 fb2 fb3 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRFB3 fb3 fb4 VSS sky130_fd_pr__res_high_po w=0.35 l=60
XRFB4 fb4 inn VSS sky130_fd_pr__res_high_po w=0.35 l=60
* 0.08 pF across R2 puts a lead into the driver's own loop against the pole of the 150 kOhm at INN. It lifts the
* driver's phase margin at ff_hot, 10 mA, from 59 to 73 deg and costs the regulator's loop 3 deg.
XCFF PGF inn sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* replica of the pass device
* two fingers of the pass device's 1 um, run near its 1 mA density (3.125 uA) by the 2.5 uA sink and the V_R
* network's share
XMREP IREP IREP VIN VIN sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

* V_R network, V_REP = 2.04 VR - 0.417 VIN
* The feedback network with every unit 1.75 times longer, so that EO = VR still puts PG at the replica's gate
* voltage. Its Thevenin resistance at VR, 0.26 MOhm at tt against 0.15 MOhm for a plain copy, is in series with
* R_EA in the amplifier's gain: 88 at tt, which held the chopped 10 mA error to 8.35 mV at ss_hot, while the
* divider's lag held the crossing to 0.864 MHz at ff_cold (corner-crossing run of the loop rework, design note
* "Loop crossing over the whole range").
XRVUP0 VIN vup1 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP1 vup1 vup2 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP2 vup2 vup3 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP3 vup3 vup4 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP4 vup4 vup5 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP5 vup5 vup6 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP6 vup6 vup7 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP7 vup7 vup8 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP8 vup8 vup9 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP9 vup9 vup10 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP10 vup10 vup11 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVUP11 vup11 VR VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN0 VR vdn1 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN1 vdn1 vdn2 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN2 vdn2 vdn3 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN3 vdn3 vdn4 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN4 vdn4 vdn5 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN5 vdn5 vdn6 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN6 vdn6 vdn7 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVDN7 vdn7 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVFB0 IREP vfb1 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVFB1 vfb1 vfb2 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVFB2 vfb2 vfb3 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVFB3 vfb3 vfb4 VSS sky130_fd_pr__res_high_po w=0.35 l=105
XRVFB4 vfb4 VR VSS sky130_fd_pr__res_high_po w=0.35 l=105
.ends lonchop_drv
