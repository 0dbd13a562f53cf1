Lonchop test pins through a 10 us VIN ramp, RST_N, TSCK and TSDI open
.include harness_top.inc
.param iload=0 vstart=0 ramp=10u clk_delay=0

* 1 mA as a resistor, as in the startup bench
RLOAD vout 0 1.2k

* RST_N, TSCK and TSDI are left open, as in the application, so only the pull-downs hold them.
* The run covers the ramp and 2 us after it, while the controller comes out of power-up. Every
* command net peaked during the ramp (by 5.5 us) in 15 us runs at tt, ss_cold and ff_hot.
.save v(vout) v(xdut.mux_en) v(xdut.sel1) v(xdut.sel0) v(xdut.chop_dis) v(rst_n)
.option klu
.tran 1n 12u 0 10n
.meas tran mux_en_max max v(xdut.mux_en)
.meas tran sel1_max max v(xdut.sel1)
.meas tran sel0_max max v(xdut.sel0)
.meas tran chop_dis_max max v(xdut.chop_dis)
.meas tran rst_n_max max v(rst_n)
.meas tran command_max_v param='max(max(mux_en_max, chop_dis_max), max(sel1_max, sel0_max))'
.end
