* Lonchop chopped error amplifier
.subckt lonchop_ea VIN VSS REF FB EO P1 P1B P2 P2B ITAIL IPB INB VR

* tail mirror from the constant-gm current
* 6:1, about 16.5 uA of tail at tt from 2.7 uA; the gm sets the loop's unity gain against R_EA
* A single diode unit saves 5 uA of quiescent current over the former 5:2 mirror.
XMTD0 ITAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.900 as=2.900 pd=20.580 ps=20.580
XMT5 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.900 as=2.900 pd=20.580 ps=20.580
XMT0 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.900 as=2.900 pd=20.580 ps=20.580
XMT1 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.900 as=2.900 pd=20.580 ps=20.580
XMT2 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.900 as=2.900 pd=20.580 ps=20.580
XMT3 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.900 as=2.900 pd=20.580 ps=20.580
XMT4 TAIL ITAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.900 as=2.900 pd=20.580 ps=20.580

* input chopper
* minimum lvt switches for little injected charge
XMS1 GA P1 REF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580
XMS2 GB P1 FB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580
XMS3 GA P2 FB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580
XMS4 GB P2 REF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.290 as=0.290 pd=2.580 ps=2.580

* gate equalizer, on only while P1B and P2B are both high
* The pair's gates are shorted through the dead time, so each swap draws only half the
* gate charge from REF and FB.
* 2 um brings the gates within a tenth of their difference over the dead time at ss_cold
XMQ1 GA P1B GM VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580
XMQ2 GM P2B GB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580

* input pair
* Weak inversion for gm/I. L is kept at 0.35 um because the input chopper swaps this gate capacitance
* between REF and FB, which lowers the chopped gain; at 0.75 um the chopped dropout reached 300 mV.
XM1 DA GA TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.35 nf=14 ad=20.300 as=23.200 pd=144.060 ps=164.640
XM2 DB GB TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=140 l=0.35 nf=14 ad=20.300 as=23.200 pd=144.060 ps=164.640

* folding sources
* 6 units each, 3 IPB, W L of 480 um^2 for the chopped offset
XMFA0 DA VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFA1 DA VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFA2 DA VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFA3 DA VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFA4 DA VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFA5 DA VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFB0 DB VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFB1 DB VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFB2 DB VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFB3 DB VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFB4 DB VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMFB5 DB VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160

* output chopper
* Each switch is gated by the other phase's clock, so both paths conduct in the dead time.
* The folding currents are never interrupted and EO sees no dead-time glitch.
XMS5 SB P2 DA VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580
XMS6 SA P2 DB VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580
XMS7 SA P1 DA VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580
XMS8 SB P1 DB VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.580 as=0.580 pd=4.580 ps=4.580

* PMOS cascodes
* XMCA drives X near 0.66 V and XMCB drives EO near VIN - 0.4 V.
* L 1.5 cuts the drain-induced shift between their sources from 4.7 to 2.9 mV at tt.
* W 96 brings them near weak inversion. The signal current then parts their sources less, so each
* chopper swap recharges the folding nodes by less, and the lower V_SG adds V_DS to the folding sources.
XMCA X IPB SA VIN sky130_fd_pr__pfet_01v8 w=96 l=1.5 ad=27.840 as=27.840 pd=192.580 ps=192.580
XMCB EO IPB SB VIN sky130_fd_pr__pfet_01v8 w=96 l=1.5 ad=27.840 as=27.840 pd=192.580 ps=192.580

* NMOS low-voltage cascode mirror
* small bottom devices keep the mirror pole far above the EO pole
XMNCA X INB NA VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.160 as=1.160 pd=8.580 ps=8.580
XMNA NA X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.160 as=1.160 pd=8.580 ps=8.580
XMNCB EO INB NB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.160 as=1.160 pd=8.580 ps=8.580
XMNB NB X VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.160 as=1.160 pd=8.580 ps=8.580

* PMOS source and cascode bias
* two folding-source units at the folding density
XMPB0 VBP1 VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
XMPB1 VBP1 VBP1 VIN VIN sky130_fd_pr__pfet_01v8 w=32 l=2.5 nf=2 ad=4.640 as=9.280 pd=32.580 ps=65.160
* IPB times this resistor, PTAT like the weak-inversion V_DSsat, sets the folding sources' V_DS
* 60 um keeps the folding sources out of their linear edge at ss_cold, where their conductance took
* a tenth of the signal current, and leaves XMCB saturated at ff_hot with no load
XRPB VBP1 IPB VSS sky130_fd_pr__res_high_po w=0.35 l=60

* NMOS cascode bias
* INB times this resistor sets the mirror's V_DS
* 120 um keeps the mirror saturated at ff_hot and 10 mA, where it sinks the 16 uA folding current less the pair's
XRNB INB NBD VSS sky130_fd_pr__res_high_po w=0.35 l=120
XMNBD NBD NBD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.160 as=1.160 pd=8.580 ps=8.580

* EO load to the replica
* A = gm_in (R_EA + the V_R network's 155 kOhm), times the driver's gain of two; three 50 um segments
* hold the chopped error at 10 mA within 10 mV with the loop's unity gain under 1 MHz
XREA0 EO RE1 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XREA1 RE1 RE2 VSS sky130_fd_pr__res_high_po w=0.35 l=50
XREA2 RE2 VR VSS sky130_fd_pr__res_high_po w=0.35 l=50

.ends lonchop_ea
