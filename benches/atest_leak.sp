Lonchop VOUT shift from ATEST at either rail, mux off
.include harness.inc
.param iload=0.1e-3 chop=0 atest_drive=0 atest_level=0

* ATEST forced by the tester through 10 Ohm when atest_drive is set
VATEST atestf 0 {atest_level*vdd}
RATEST atestf atest {10/max(atest_drive,1e-9)}

.save v(vout)
.control
op
let vout_open = v(vout)
alterparam atest_drive=1
alterparam atest_level=0
reset
op
let vout_low = v(vout)
alterparam atest_level=1
reset
op
let vout_high = v(vout)
let shift_low_mv = 1000*abs(op2.vout_low - op1.vout_open)
let shift_high_mv = 1000*abs(vout_high - op1.vout_open)
print shift_low_mv shift_high_mv
echo "$&shift_low_mv $&shift_high_mv" > shifts.txt
echo "shifts written"
.endc
.end
