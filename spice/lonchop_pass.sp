* Lonchop pass device
.subckt lonchop_pass VIN VSS PG VOUT
* pass device
* eight equal slices of 80 one-micron fingers; 640 um carries 10 mA at 0.2 V of V_DS with the gate at 0.25 V, and the 1 um finger is the replica's
XM1 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM2 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM3 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM4 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM5 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM6 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM7 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM8 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200

* leakage bleeder
* At ff_hot the pass device passes about 180 uA with its gate at VIN, more than the 0.1 mA minimum load, so VOUT
* would rise. A 1/80 copy with its gate at VIN senses that leakage and a 1:80 mirror sinks it from VOUT.
XMLK LKD VIN VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32
* long L so the mirror holds its ratio from the diode's 0.3 V to VOUT's 1.2 V
XMLD LKD LKD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLS1 VOUT LKD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMLS2 VOUT LKD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMLS3 VOUT LKD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMLS4 VOUT LKD VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=2 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends lonchop_pass
