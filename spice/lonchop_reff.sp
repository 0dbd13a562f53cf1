* Lonchop reference filter
.subckt lonchop_reff VIN VSS VREF CLK IB REF

* pre-filter
* R_A and C_P hold the reference's noise to about 50 kHz ahead of the sampling switch, so that its white
* noise does not fold into the band from up to 1 / T_S.
XRA1 VREF RA1 VSS sky130_fd_pr__res_high_po w=0.35 l=50.5
XRA2 RA1 PRE VSS sky130_fd_pr__res_high_po w=0.35 l=50.5
XCP1 PRE VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=8
XCP2 PRE VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=8

* R_F, 150 kOhm, sets the filter's pole with C_S and the duty cycle
XRF1 PRE RF1 VSS sky130_fd_pr__res_high_po w=0.35 l=50.5
XRF2 RF1 RF2 VSS sky130_fd_pr__res_high_po w=0.35 l=50.5
XRF3 RF2 RFO VSS sky130_fd_pr__res_high_po w=0.35 l=50.5

* bypass, VREF to the middle node in track
* 2 um: with S2 it charges C_S from the 10 kOhm source within 2 mV while the track lasts at ss_cold
XBY VREF BYP MID VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* T-switch: S1, S2 with both wells on REF, and S3 holding the middle node at REF
* S2's NMOS carries the sample; its p-well is isolated in a deep n-well tied to VIN.
XS1 RFO SW MID VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2N MID SW HOLD REF sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS2P MID SWB HOLD REF sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XS3 MID HLD REF VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold capacitor C_S, 100 pF, m3_2 over m3_1 in 28 footprints
XCS1 HOLD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
XCS2 HOLD VSS sky130_fd_pr__cap_mim_m3_2 w=30 l=30 m=28

* clocking: clock-present detector, counter, window and switch drives

* buffer CLK
* 0.5 um input gates limit the crowbar current of the 2 ns pin edge and load CLK with 2.7 fF.
XMCKP clkb CLK VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCKN clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCIP clki clkb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMCIN clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pump idle down once a clock period
* Each period moves the charge of CP from idle to VSS. A clock stopped at either level leaves
* one switch open, so the pump stops.
XMPA pump clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB pump clki idle VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCP pump VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* leak idle up to VIN
* Five pmos in series, 99 um in all, set about 90 nA at tt, which takes idle to the run threshold
* within 3.3 us at 1.4 V. The kit's models that signoff loads have no device 99 um long, so the leak is a stack.
* CI ties idle to VIN, so idle starts high at power-up.
XMLK1 idle VSS lk1 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK2 lk1 VSS lk2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK3 lk2 VSS lk3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK4 lk3 VSS lk4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLK5 lk4 VSS VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCI idle VIN sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* square idle into run and reset
* CRN and CRS hold reset asserted while VIN is too low for the inverters.
XMRUP run idle VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRUN run idle VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSP reset run VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRSN reset run VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCRN run VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCRS reset VIN sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* count bit 0, tspc on the rising edge of clkb
* q0 high stands for bit 0 low. The 1 um a0 pull-down lets y0 discharge before the new q0
* pulls a0 low. The 0.25 um pmos keep the 24 nA off current of a minimum pmos at ff_hot off the
* floating a0, y0 and q0. Reset pulls y0 low and cuts its precharge, so q0 is high at either
* CLK level.
XM0AP1 a0p q0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0AP2 a0 clkb a0p VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0AN a0 q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0YP1 y0p clkb VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0YP2 y0 reset y0p VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0YN1 y0 a0 y0n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0YN2 y0n clkb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0YR y0 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0QP q0 y0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0QN1 q0 clkb q0n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM0QN2 q0n y0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* count bit 1, tspc on the rising edge of q0, sized as bit 0
* q0 is high in reset, so the precharge is off and one pull-down on y1 is enough.
XM1AP1 a1p q1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1AP2 a1 q0 a1p VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1AN a1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1YP y1 q0 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1YN1 y1 a1 y1n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1YN2 y1n q0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1YR y1 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1QP q1 y1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1QN1 q1 q0 q1n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1QN2 q1n y1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1BP b1 q1 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM1BN b1 q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* count bit 2, master m2 and slave s2, toggles on the falling edge of b1
* The 4 um keeper nmos lets the transmission gate write a 1 into m at ss_cold, and its gate
* load on mi slows a master change enough that it cannot race through the slave while the
* clock and its complement overlap. The 100 kOhm resistor holds s from b. Reset pulls mi low,
* which sets m through the keeper and clears the bit.
XM2TAN m2 b1 b2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2TAP m2 q1 b2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2MP mi2 m2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2MN mi2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2KP m2 mi2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2KN m2 mi2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2R mi2 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2TBN s2 q1 mi2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2TBP s2 b1 mi2 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2SP si2 s2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2SN si2 s2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2BP b2 si2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM2BN b2 si2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 b2 s2 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* count bit 3, sized as bit 2
XM3TAN m3 b2 b3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3TAP m3 si2 b3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3MP mi3 m3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3MN mi3 m3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3KP m3 mi3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3KN m3 mi3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3R mi3 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3TBN s3 si2 mi3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3TBP s3 b2 mi3 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3SP si3 s3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3SN si3 s3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3BP b3 si3 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3BN b3 si3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 b3 s3 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* count bit 4, sized as bit 2
XM4TAN m4 b3 b4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4TAP m4 si3 b4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4MP mi4 m4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4MN mi4 m4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4KP m4 mi4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4KN m4 mi4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4R mi4 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4TBN s4 si3 mi4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4TBP s4 b3 mi4 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4SP si4 s4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4SN si4 s4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4BP b4 si4 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM4BN b4 si4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 b4 s4 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* count bit 5, sized as bit 2
XM5TAN m5 b4 b5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5TAP m5 si4 b5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5MP mi5 m5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5MN mi5 m5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5KP m5 mi5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5KN m5 mi5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5R mi5 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5TBN s5 si4 mi5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5TBP s5 b4 mi5 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5SP si5 s5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5SN si5 s5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5BP b5 si5 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5BN b5 si5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR5 b5 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* count bit 6, sized as bit 2
XM6TAN m6 b5 b6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6TAP m6 si5 b6 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6MP mi6 m6 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6MN mi6 m6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6KP m6 mi6 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6KN m6 mi6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6R mi6 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6TBN s6 si5 mi6 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6TBP s6 b5 mi6 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6SP si6 s6 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6SN si6 s6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6BP b6 si6 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6BN b6 si6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR6 b6 s6 VSS sky130_fd_pr__res_high_po w=0.35 l=100

* count bit 7, sized as bit 2 but for the b7 fall
* The 8 um pull-down and XC7 stretch the b7 fall to about 5 ns, so si7 and b7 are high
* together only at the wrap from 255 to 0.
XM7TAN m7 b6 b7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7TAP m7 si6 b7 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7MP mi7 m7 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7MN mi7 m7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7KP m7 mi7 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7KN m7 mi7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7R mi7 reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7TBN s7 si6 mi7 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7TBP s7 b6 mi7 VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7SP si7 s7 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7SN si7 s7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7BP b7 si7 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM7BN b7 si7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR7 b7 s7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XC7 b7 VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* set filter mode at the first wrap, clear it in reset
* BYP is the latch node. The 4 um keeper loses to the set stack and to the reset of BYPB, and
* CF starts the latch in track mode at power-up against the load on BYP.
XMFP BYPB BYP VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFN BYPB BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFKP BYP BYPB VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFKN BYP BYPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFS1 BYP si7 filter_set VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFS2 filter_set b7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMFR BYPB reset VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XCF BYP VIN sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* request a sample in track mode and at every wrap, end it at count 4 in filter mode
* The 8 um keeper loses to the two series pmos of the clear path at ss_cold.
XMWP window window_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWN window window_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWKP window_n window VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWKN window_n window VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWS1 window_n si7 window_set VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWS2 window_set b7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWT window_n BYP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWC1 window_clear si2 VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMWC2 window_n BYP window_clear VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* drive SW and HLD, each slow to rise so that the other opens first
* The 4 um and 2 um pull-ups keep at least 1.7 ns between the switch drives at ff_hot.
XMSP SW window_n VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSN SW window_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBP SWB SW VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSBN SWB SW VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHP HLD window VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHN HLD window VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBP HLDB HLD VIN VIN sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMHBN HLDB HLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* unity-gain buffer from C_S to REF

* bias diode, 0.25 uA sunk from IB
* lvt and 10 um units in weak inversion leave the tail 0.1 V of V_SD at 1.4 V, ss_cold
XMB IB IB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=20 l=8 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* tail, six units (0.75 uA), and output source, three units (0.375 uA)
XMT b_tail IB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=60 l=8 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMS REF IB VIN VIN sky130_fd_pr__pfet_01v8_lvt w=30 l=8 nf=3 ad=8.7 as=8.7 pd=60.58 ps=60.58

* input pair, weak inversion
* The pfet_01v8_lvt threshold mismatch is 13.9 mV um, so each device is 8000 um^2 (0.27 mV sigma for the pair).
* Keep the n-well on the tail. On VIN, the 17 pF from each gate to the well put VIN on REF above 100 kHz
* (-3 dB at 1 MHz) and on the hold capacitor.
XM1 b_mirror REF b_tail b_tail sky130_fd_pr__pfet_01v8_lvt w=400 l=20 nf=80 ad=116 as=116 pd=800.58 ps=800.58
XM2 b_drive HOLD b_tail b_tail sky130_fd_pr__pfet_01v8_lvt w=400 l=20 nf=80 ad=116 as=116 pd=800.58 ps=800.58

* NMOS mirror, three 60/8 devices in series for 60/24
* lvt for a quarter of the regular device's flicker, and 1440 um^2 a side for 0.2 mV of offset
XM3A b_mirror b_mirror b_mirror_1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM3B b_mirror_1 b_mirror b_mirror_2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM3C b_mirror_2 b_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4A b_drive b_mirror b_drive_1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4B b_drive_1 b_mirror b_drive_2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM4C b_drive_2 b_mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* output device, a copy of the mirror diode at the same current
* Its V_GS then equals the diode's, so both sides of the pair and of the mirror sit at the same V_DS and
* the systematic offset stays within 20 uV without cascodes.
XM5A REF b_drive b_out_1 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM5B b_out_1 b_drive b_out_2 VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58
XM5C b_out_2 b_drive VSS VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=8 nf=12 ad=17.4 as=17.4 pd=120.58 ps=120.58

* Miller compensation, 29 pF and 200 kOhm
* The zero near 25 kHz sits at the loop's crossing. A larger capacitor lowers the noise band only slowly,
* because the output stage's own noise is flat above the crossing.
XRZ1 b_drive b_zero_1 VSS sky130_fd_pr__res_high_po w=0.35 l=68
XRZ2 b_zero_1 b_zero_2 VSS sky130_fd_pr__res_high_po w=0.35 l=68
XRZ3 b_zero_2 b_zero VSS sky130_fd_pr__res_high_po w=0.35 l=68
XCC b_zero REF sky130_fd_pr__cap_mim_m3_1 w=40 l=40 m=9
.ends lonchop_reff
