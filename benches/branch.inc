* Lonchop output-branch saturation probes
.save @m.xdut.xea.xmfa0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xea.xmfa0.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xea.xmfb0.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xea.xmfb0.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xea.xmcb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xea.xmcb.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xdut.xea.xmncb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xea.xmncb.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xdut.xea.xmnb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xea.xmnb.msky130_fd_pr__nfet_01v8[vdsat]
