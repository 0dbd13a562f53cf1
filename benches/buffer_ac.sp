Lonchop pass-gate driver loop gain on the pass gate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lonchop_drv.sp
.include ../spice/lonchop_pass.sp
.param vdd=1.8
.param iload=1e-3

* supply, 2 uA bias and the 3.125 uA replica sink
VIN vin 0 {vdd}
IBIAS vin ib 2u
IREP irep 0 3.125u

* driver on the pass gate, its own loop opened between the output and the feedback network
XDRV vin 0 eo pg pgf vr ib irep lonchop_drv
* probe with its plus side on the driving output
VPROBE pg pgf dc 0 ac 1
IINJ 0 pg dc 0 ac 0
XPASS vin 0 pg vout lonchop_pass

* output capacitor and load
CLOAD vout vesr 470n
RESR vesr 0 0.1
ILOAD vout 0 {iload}

* servo the amplifier output EO to VOUT = 1.2 V, open at AC
* The drive is clamped to the rails, so a load the pass device cannot reach leaves EO at VIN, not at hundreds of volts.
BSERVO sdrv 0 v = max(0, min({vdd}, 1000 * (v(vout) - 1.2)))
RSERVO sdrv eo 1g
CSERVO eo 0 1

.control
save v(vin) v(pg) v(vout) v(eo) v(pgf) i(vprobe)
echo "buffer_ac: operating point"
op
print v(vout) v(pg) v(eo)
let pg_margin_v = v(vin) - v(pg)
print pg_margin_v

* voltage injection
echo "buffer_ac: voltage injection"
ac dec 20 1 1g
let v_volt = v(pg)
let i_volt = i(vprobe)

* current injection
echo "buffer_ac: current injection"
alter vprobe acmag = 0
alter iinj acmag = 1
ac dec 20 1 1g
let v_curr = v(pg)
let i_curr = i(vprobe)

* combine the two runs (Tian)
let loop = -1/(1 - 1/(2*(ac1.i_volt*v_curr - ac1.v_volt*i_curr) + ac1.v_volt + i_curr))
let loop_re = real(loop)
let loop_im = imag(loop)
wrdata loop.txt loop_re loop_im
echo "buffer_ac: loop gain written"
.endc
.end
