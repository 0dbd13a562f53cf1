Lonchop reference filter alone: operating point, filter mode and a stopped clock
.include reff_board.inc

* clock stopped at tstop for 30 us
.param tstop=27.05u
.csparam tstop={tstop}
.csparam vdd={vdd}

* filter mode from t = 0, counter at 250, C_S at VREF
* The first window then opens at the sixth falling CLK edge, 0.6 us in.
.param count=250
.param b0={floor(count/1) - 2*floor(count/2)}
.param b1={floor(count/2) - 2*floor(count/4)}
.param b2={floor(count/4) - 2*floor(count/8)}
.param b3={floor(count/8) - 2*floor(count/16)}
.param b4={floor(count/16) - 2*floor(count/32)}
.param b5={floor(count/32) - 2*floor(count/64)}
.param b6={floor(count/64) - 2*floor(count/128)}
.param b7={floor(count/128) - 2*floor(count/256)}
.ic v(xr.hold)=0.6 v(xr.idle)=0 v(xr.byp)=0 v(xr.window_n)={vdd*(count >= 4)}
.ic v(xr.q0)={vdd*(1 - b0)} v(xr.a0)=0 v(xr.y0)={vdd*b0}
.ic v(xr.q1)={vdd*(1 - b1)} v(xr.a1)={vdd*b0*b1} v(xr.y1)={vdd*(b0 + b1 - b0*b1)}
.ic v(xr.s2)={vdd*b2} v(xr.m2)={vdd*(1 - b1 - b2 + 2*b1*b2)}
.ic v(xr.s3)={vdd*b3} v(xr.m3)={vdd*(1 - b2 - b3 + 2*b2*b3)}
.ic v(xr.s4)={vdd*b4} v(xr.m4)={vdd*(1 - b3 - b4 + 2*b3*b4)}
.ic v(xr.s5)={vdd*b5} v(xr.m5)={vdd*(1 - b4 - b5 + 2*b4*b5)}
.ic v(xr.s6)={vdd*b6} v(xr.m6)={vdd*(1 - b5 - b6 + 2*b5*b6)}
.ic v(xr.s7)={vdd*b7} v(xr.m7)={vdd*(1 - b6 - b7 + 2*b6*b7)}

* fC on C_S needs gmin far below the 1 pS default and a small abstol. At tt reltol 1e-4 printed the same
* figures as reltol 1e-5 with gear, in half the time.
.option gmin=1e-15 abstol=1e-15 reltol=1e-4 vntol=1e-9
.save v(xr.hold) v(vref) v(xr.sw) v(xr.hld) v(xr.byp) v(clk) v(ref)

.control
* operating point with CLK low: track mode, C_S on VREF
op
let op_hold_offset_uv = 1e6*(v(xr.hold) - v(vref))
let op_hold_offset_abs_uv = abs(op_hold_offset_uv)
let op_byp_v = v(xr.byp)
let op_hld_v = v(xr.hld)
let buffer_offset_uv = 1e6*(v(ref) - v(xr.hold))
print op_hold_offset_uv op_hold_offset_abs_uv op_byp_v op_hld_v buffer_offset_uv

* filter mode, two windows, then the stopped clock
tran 1n 57u 0 2n
let thr = vdd/2
meas tran sw_rise1 when v(xr.sw)=$&thr rise=1
meas tran sw_fall1 when v(xr.sw)=$&thr fall=1
meas tran sw_rise2 when v(xr.sw)=$&thr rise=2
meas tran hold_before find v(xr.hold) at=0.5u
meas tran hold_after find v(xr.hold) at=1.5u
meas tran vref_after find v(vref) at=1.5u
meas tran byp_back when v(xr.byp)=$&thr rise=1 from=$&tstop
meas tran cs_drift_max max v(xr.hold) from=$&tstop to=57u
meas tran cs_drift_min min v(xr.hold) from=$&tstop to=57u
meas tran vref_stop avg v(vref) from=$&tstop to=57u
let window_ns = 1e9*(sw_fall1 - sw_rise1)
let period_us = 1e6*(sw_rise2 - sw_rise1)
let sample_charge_fc = 1e15*100e-12*(hold_after - hold_before)
let track_return_us = 1e6*(byp_back - tstop)
let cs_stop_mv = 1000*max(abs(cs_drift_max - vref_stop), abs(cs_drift_min - vref_stop))
print window_ns period_us sample_charge_fc track_return_us cs_stop_mv
.endc
.end
