Lonchop test buffer loop gain driving ATEST through the mux
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lonchop_buf.sp
.include ../spice/lonchop_mux.sp
.include ../spice/lonchop_bias.sp
.param vdd=1.8
.param select=1 pg_level=0.3

* supply and the 1 uA bench reference
VIN vin 0 {vdd}
IBIAS vin ibias 1u
XBIAS vin 0 ibias ea_tail ea_pb ea_nb ea_rep buf_ib tbuf_ib bt lonchop_bias
VTAIL ea_tail 0 0.2
VPB ea_pb 0 {vdd-0.6}
VNB ea_nb 0 0.8
VREP ea_rep 0 {vdd-0.4}
RBUF vin buf_ib 1meg

* mux inputs: VOUT, FB through the divider's 30 kOhm, the pass gate from its driver
VVOUT vout 0 1.2
VFBS fbs 0 0.6
RFB fbs fb 30k
VPG pg 0 {vdd-pg_level}

* select through the mux pins, held as logic
VMEN mux_en 0 {vdd}
VSEL1 sel1 0 {vdd*floor(select/2)}
VSEL0 sel0 0 {vdd*(select-2*floor(select/2))}
XMUX vin 0 vout fb pg bt mux_en sel1 sel0 tb_in tb_out tb_en atest lonchop_mux

* test buffer, its own loop opened at INN
XTBUF vin 0 tb_in inn tb_out tb_en tbuf_ib lonchop_buf
VPROBE tb_out inn dc 0 ac 1
IINJ 0 tb_out dc 0 ac 0

* tester
RTEST atest 0 1meg
CTEST atest 0 50p

.control
save v(tb_out) i(vprobe) v(tb_in) v(atest) v(tb_en)
echo "tbuf_ac: operating point"
op
print v(tb_in) v(tb_out) v(atest) v(tb_en)

* voltage injection
echo "tbuf_ac: voltage injection"
ac dec 20 1 1g
let v_volt = v(tb_out)
let i_volt = i(vprobe)

* current injection
echo "tbuf_ac: current injection"
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let v_curr = v(tb_out)
let i_curr = i(vprobe)

* combine the two runs (Tian)
let loop = -1/(1 - 1/(2*(ac1.i_volt*v_curr - ac1.v_volt*i_curr) + ac1.v_volt + i_curr))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
echo "tbuf_ac: loop gain written"
.endc
.end
