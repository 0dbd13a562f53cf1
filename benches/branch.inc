* Lonchop output-branch saturation probes
* Each probe copies one output-branch device of the amplifier, with every terminal driven to that device's
* own node voltage. Its V_DSsat can then be read by name even on the extracted amplifier, whose devices
* are renumbered. Keep the probe sizes equal to the amplifier's fingers.

* folding sources
BFAD fa_d 0 v=v(xdut.xea.da)
BFBD fb_d 0 v=v(xdut.xea.db)
BFG f_g 0 v=v(xdut.xea.vbp1)
BFS f_s 0 v=v(vin)
XPFA fa_d f_g f_s f_s sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=2.32 as=2.32 pd=16.29 ps=16.29
XPFB fb_d f_g f_s f_s sky130_fd_pr__pfet_01v8 w=16 l=2.5 ad=2.32 as=2.32 pd=16.29 ps=16.29

* output cascodes
BCD c_d 0 v=v(xdut.eo)
BCG c_g 0 v=v(xdut.ea_pb)
BCS c_s 0 v=v(xdut.xea.sb)
XPC c_d c_g c_s f_s sky130_fd_pr__pfet_01v8 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
BNG n_g 0 v=v(xdut.ea_nb)
BNS n_s 0 v=v(xdut.xea.nb)
XPN c_d n_g n_s 0 sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror
BMG m_g 0 v=v(xdut.xea.x)
XPM n_s m_g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save @m.xpfa.msky130_fd_pr__pfet_01v8[vds] @m.xpfa.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpfb.msky130_fd_pr__pfet_01v8[vds] @m.xpfb.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpc.msky130_fd_pr__pfet_01v8[vds] @m.xpc.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xpn.msky130_fd_pr__nfet_01v8[vds] @m.xpn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xpm.msky130_fd_pr__nfet_01v8[vds] @m.xpm.msky130_fd_pr__nfet_01v8[vdsat]
