Lonchop start-up from a 10 us VIN ramp at 1 mA
.include harness_top.inc
.param iload=0 vstart=0 ramp=10u clk_delay=0

* 1 mA as a resistor, since an ideal sink would pull VOUT below ground while VIN is still low
RLOAD vout 0 1.2k

* RST_N, TSCK and TSDI are left open, as in the application, so only the pull-downs hold them
.save v(vout) v(xdut.mux_en) v(xdut.sel1) v(xdut.sel0) v(xdut.chop_dis)
* 60 us holds the slowest corner's settling (about 21 us) with more than 30 us to spare, and the
* settling time is only taken when VOUT is inside the band at the end of the run
.tran 1n 60u 0 10n
.meas tran mux_en_max max v(xdut.mux_en)
.meas tran sel1_max max v(xdut.sel1)
.meas tran sel0_max max v(xdut.sel0)
.meas tran chop_dis_max max v(xdut.chop_dis)
.meas tran command_max_v param='max(max(mux_en_max, chop_dis_max), max(sel1_max, sel0_max))'
.control
run
wrdata startup.txt v(vout)
echo "start-up waveform written"
.endc
.end
