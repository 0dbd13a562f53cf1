* Lonchop feedback divider
.subckt lonchop_div SENSE FB VSS REF VIN
* upper string SENSE to FB
* ten 2.85 x 70 um segments a string; 2000 um^2 a string keeps the ratio sigma near 0.67 mV at VOUT
* the two strings are interleaved segment by segment in layout, so their gradients cancel
XRU1 SENSE U1 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU2 U1 U2 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU3 U2 U3 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU4 U3 U4 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU5 U4 U5 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU6 U5 U6 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU7 U6 U7 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU8 U7 U8 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU9 U8 U9 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRU10 U9 FB VSS sky130_fd_pr__res_high_po w=2.85 l=70

* lower string FB to VSS
XRD1 FB D1 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD2 D1 D2 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD3 D2 D3 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD4 D3 D4 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD5 D4 D5 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD6 D5 D6 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD7 D6 D7 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD8 D7 D8 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD9 D8 D9 VSS sky130_fd_pr__res_high_po w=2.85 l=70
XRD10 D9 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=70

* lag in the ratio
* C1 (6 units, 10.9 pF) across the upper string and C2A (6 units) across the lower keep the ratio flat at 0.5;
* C2B (12 units, 21.8 pF), switched onto FB once the regulator is up, takes it to 0.25 above the zero at 184 kHz,
* with the pole at 92 kHz at tt. The loop keeps its DC gain and crosses about half as high at 10 mA, so the
* amplifier's gain is set by the chopped 10 mA error while the crossing stays under 0.9 MHz at ff_cold; the lag
* costs about 6 deg at the 10 mA crossing. All the caps are ten times the pair's gate capacitance or more, so FB
* stays steady through each chopper swap.
* Each pair of units is stacked in one 30 x 30 um footprint with FB or X2 on the shared met4. Six footprints put
* a SENSE unit on m3_2 over an FB-to-VSS unit on m3_1, and six put X2-to-VSS units on both.
XCU1 SENSE FB sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCU2 SENSE FB sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCU3 SENSE FB sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCU4 SENSE FB sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCU5 SENSE FB sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCU6 SENSE FB sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCD1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD3 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD4 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD5 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCD6 FB VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL1 X2 VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCL2 X2 VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCL3 X2 VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCL4 X2 VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCL5 X2 VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCL6 X2 VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCL7 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL8 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL9 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL10 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL11 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCL12 X2 VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* lag switch
* A lag on FB makes FB trail VOUT by R_th C2B dVOUT/dt while VOUT ramps, about 80 mV at VOUT for the 0.18 V/us
* of a 10 us VIN ramp, and with nothing to pull VOUT down that became a start-up overshoot of 84 to 120 mV. So
* C2B waits on REF through XSR and XRP1 while VIN comes up, and is switched onto FB by XSL once RUN rises,
* 17 to 26 us after the 10 us VIN ramp begins. Both switches see about 0.6 V with their gates at VIN, so
* the NMOS alone conducts.
* XSL: 1.06 kOhm at ss and -40 C (operating point of the switch alone, gate at 1.6 V, both ends at 0.6 V),
* well below the 7 kOhm of C2B at 1 MHz.
XSL X2 RUN FB VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* XSR with 0.1 MOhm charges C2B to REF from VIN near 1 V on, so C2B is within 4 mV of FB when RUN rises;
* with 0.2 MOhm it was 20 to 25 mV short and the switch-in moved VOUT by 22 to 29 mV. It draws at most about
* 5 uA from the reference while VOUT comes up.
XSR X2 RUNB RP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XRP1 REF RP VSS sky130_fd_pr__res_high_po w=0.35 l=100

* run timer
* 5.0 MOhm (4.9 at -40 C, 5.3 at 105 C) into 7.3 pF of MIM: G follows VIN slowly, so RUN rises once the
* regulator has settled after a 10 us ramp, and follows a slow ramp closely. res_high_po rather than
* res_xhigh_po, whose ngspice model is a behavioural resistor that cost 11 % of a ripple run; the length
* keeps the -40 C value of the earlier res_xhigh_po string, where the start-up is slowest. MIM rather than
* gate capacitance, whose depletion at low G let G follow VIN and set RUN early. In steady state G sits at
* VIN and neither inverter conducts.
XRT1 VIN T1 VSS sky130_fd_pr__res_high_po w=0.35 l=860
XRT2 T1 T2 VSS sky130_fd_pr__res_high_po w=0.35 l=860
XRT3 T2 T3 VSS sky130_fd_pr__res_high_po w=0.35 l=860
XRT4 T3 T4 VSS sky130_fd_pr__res_high_po w=0.35 l=860
XRT5 T4 T5 VSS sky130_fd_pr__res_high_po w=0.35 l=860
XRT6 T5 G VSS sky130_fd_pr__res_high_po w=0.35 l=860
* two footprints, m3_2 over m3_1
XCT1 G VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCT2 G VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30
XCT3 G VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCT4 G VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* While VIN is below a threshold neither inverter drives, and RUN followed VIN through XI2P. About 50 fF from
* VIN holds RUNB at VIN through the ramp, so XI2N keeps RUN low; it is many times the gate and junction load on RUNB.
XCRB VIN RUNB sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* two small inverters, long enough to keep the crossbar current of the slow G to a few uA
XI1P RUNB G VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1N RUNB G VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P RUN RUNB VIN VIN sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.42 ps=2.42
XI2N RUN RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lonchop_div
