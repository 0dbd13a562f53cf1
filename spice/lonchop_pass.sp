* Lonchop pass device
.subckt lonchop_pass VIN PG VOUT
* eight equal slices of 80 one-micron fingers; 640 um carries 10 mA at 0.2 V of V_DS with the gate at 0.25 V, and the 1 um finger is the replica's
XM1 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM2 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM3 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM4 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM5 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM6 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM7 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
XM8 VOUT PG VIN VIN sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=80 ad=11.600 as=11.600 pd=103.200 ps=103.200
.ends lonchop_pass
