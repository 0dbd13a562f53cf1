Lonchop buffered ATEST reading settling, command nets driven directly
.include ../spice/lonchop_core.sp
.include board.inc
.param iload=1e-3 chop=0 chop_phase=0 select=2

* command nets as the controller leaves them after a frame, set at 0.2 us
VMEN mux_en 0 PWL(0 0 0.2u 0 0.202u {vdd})
VSEL1 sel1 0 PWL(0 0 0.2u 0 0.202u {vdd*floor(select/2)})
VSEL0 sel0 0 PWL(0 0 0.2u 0 0.202u {vdd*(select-2*floor(select/2))})
XDUT vin 0 vout sense vref clk ibias atest mux_en sel1 sel0 0 lonchop_core

.save v(vout) v(atest) v(xdut.fb) v(xdut.pg) v(xdut.bt) v(xdut.tb_in) v(xdut.tb_out) v(xdut.xmux.mp) v(xdut.xmux.mf) v(xdut.xmux.mb)
.option method=gear
.tran 1n 20.2u 0 20n
.meas tran pg_at find v(xdut.pg) at=20.2u
.meas tran fb_at find v(xdut.fb) at=20.2u
.meas tran bt_at find v(xdut.bt) at=20.2u
.meas tran tb_in_at find v(xdut.tb_in) at=20.2u
.meas tran tb_out_at find v(xdut.tb_out) at=20.2u
.meas tran atest_at find v(atest) at=20.2u
.meas tran tb_in_5u find v(xdut.tb_in) at=5.2u
.meas tran atest_5u find v(atest) at=5.2u
.meas tran selected_at param='select == 1 ? fb_at : select == 2 ? pg_at : bt_at'
.meas tran input_error_mv param='1000*(tb_in_at - selected_at)'
.meas tran error_mv param='1000*(atest_at - selected_at)'
.end
