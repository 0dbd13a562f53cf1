* Lonchop pass-gate buffer
.subckt lonchop_buf VIN VSS INP INN OUT EN IB

* enable inverter, minimum size
XM1 enb EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM2 enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias input; the series switch opens when disabled, so IB floats to VIN and takes no current
XM3 bn EN IB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 uA in 1/2 um unit fingers, moderate inversion for matching
XM4 bn bn VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16

* power-down clamps, minimum size
XM5 bn enb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 bp EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM7 x EN VIN VIN sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos bias, two units for 1 uA
XM8 bp bn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 bp bp VIN VIN sky130_fd_pr__pfet_01v8 w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tails, 1.5 uA each
XM10 tp bp VIN VIN sky130_fd_pr__pfet_01v8 w=6 l=2 nf=3 ad=1.16 as=1.16 pd=9.16 ps=9.16
XM11 tn bn VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=2 nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16

* nmos pair, upper input range; weak inversion, 10 um^2 each
XM12 x INP tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM13 y INN tn VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* pmos pair, lower input range; 20 um^2 each, well on the tail to lower V_SG
XM14 pl INP tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM15 pr INN tp tp sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=4 ad=2.9 as=2.9 pd=21.16 ps=21.16

* fold the pmos pair currents into the load nodes; 8 um^2 for offset
XM16 pl pl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM17 y pl VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM18 pr pr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM19 x pr VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* load mirror, lvt so the nmos pair stays saturated up to VIN - 0.2 V at ss_cold
XM20 y y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM21 x y VIN VIN sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, 10 uA class A; gm puts the pass-gate pole near 10 MHz
* Keep L at 1 um: at L 0.35 this lvt conducts 10 uA at V_SG = 0 at ff_hot and the first stage saturates.
XM22 OUT x VIN VIN sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=8 ad=5.8 as=5.8 pd=42.32 ps=42.32
XM23 OUT bn VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=2 nf=20 ad=2.9 as=2.9 pd=25.8 ps=25.8

* miller compensation, 0.52 pF; 41 kOhm puts the zero in the left half plane
XR1 x cz VSS sky130_fd_pr__res_high_po w=0.35 l=40
XC1 cz OUT sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends lonchop_buf
