Lonchop DC output error with the chopper held by CHOP_DIS
.include harness.inc
.param iload=1e-3 chop=0 chop_dis=1

.save v(vout)
.op
.control
run
let offset_mv = 1000*(v(vout) - 1.2)
print offset_mv
.endc
.end
