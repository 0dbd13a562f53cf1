Lonchop chopping ripple at 10 mA and 200 mOhm
.include harness.inc
.param iload=10e-3 esr=0.2

.save v(vout)
.tran 0.5n 10u 0 1n
.meas tran vout_pp pp v(vout) from=7.95u to=9.95u
.meas tran ripple_mvpp param='vout_pp*1000'
.end
