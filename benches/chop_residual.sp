Lonchop chopping residual, chopped mean VOUT against the static phases
.include harness.inc
.param iload=1e-3

.save v(vout) v(xdut.eo) i(VREFS)
.control
foreach source 10k 39k
  echo "chop_residual: reference source $source"
  alterparam rref=$source

  * take VOUT in each static phase, in mV from 1.2 V
  alterparam chop=0
  alterparam chop_phase=0
  reset
  op
  let vout_mv = 1000*(v(vout) - 1.2)
  set static0 = $&vout_mv
  alterparam chop_phase=1
  reset
  op
  let vout_mv = 1000*(v(vout) - 1.2)
  set static1 = $&vout_mv

  * chop for 10 us and average the last 50 whole periods
  * At ss_cold the chopped mean VOUT over 4.95 to 9.95 us was within 3 uV of its mean over 14.95 to 19.95 us.
  alterparam chop=1
  alterparam chop_phase=0
  reset
  tran 0.5n 9.95u 0 1n
  meas tran vout_chop avg v(vout) from=4.95u to=9.95u
  meas tran vrefs_current avg i(VREFS) from=4.95u to=9.95u
  meas tran eo_pp pp v(xdut.eo) from=8.95u to=9.95u

  * keep the figures of this source
  let chop_mv = 1000*(vout_chop - 1.2)
  let shift = chop_mv - ($static0 + $static1)/2
  let ref_na = -1e9*vrefs_current
  let eo_mvpp = 1000*eo_pp
  echo "chop_residual: static phases $static0 and $static1 mV, chopped $&chop_mv mV from 1.2 V"
  set shift_$source = $&shift
  set ref_na_$source = $&ref_na
  set eo_mvpp_$source = $&eo_mvpp
end

* report, REF current positive into the pin
let shift_abs = abs($shift_10k)
echo "shift_mv = $shift_10k"
echo "shift_abs_mv = $&shift_abs"
echo "ref_current_na = $ref_na_10k"
echo "eo_ripple_mvpp = $eo_mvpp_10k"
echo "shift_39k_mv = $shift_39k"
echo "ref_current_39k_na = $ref_na_39k"
echo "eo_ripple_39k_mvpp = $eo_mvpp_39k"
.endc
.end
