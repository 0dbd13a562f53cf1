Lonchop DC output error, mean of the two static chopper phases
.include harness.inc
.param iload=1e-3 chop=0

.save v(vout) v(xdut.pg) v(xdut.ea_rep)
.control
op
let vout_phase0 = v(vout)
let pg_vr = v(xdut.pg) - v(xdut.ea_rep)
alterparam chop_phase=1
reset
op
let vout_phase1 = v(vout)
let offset = 1000*((op1.vout_phase0 + vout_phase1)/2 - 1.2)
let phase0_mv = 1000*(op1.vout_phase0 - 1.2)
let phase1_mv = 1000*(vout_phase1 - 1.2)
let pg_minus_vr_mv = 1000*op1.pg_vr
print phase0_mv phase1_mv pg_minus_vr_mv
let offset_mv = offset
let error_mv = abs(offset)
print offset_mv error_mv
.endc
.end
