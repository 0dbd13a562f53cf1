Lonchop buffer output swing into the pass gate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lonchop_buf.sp
.include ../spice/lonchop_pass.sp
.param vdd=1.8

* supply and 2 uA bias
VIN vin 0 {vdd}
IBLO vin iblo 2u
IBHI vin ibhi 2u

* input at VSS, unity gain
VLO inplo 0 0
XBUFLO vin 0 inplo pglo pglo vin iblo lonchop_buf
XPASSLO vin 0 pglo voutlo lonchop_pass
VHOLDLO voutlo 0 1.2

* input at VIN, unity gain
VHI inphi 0 {vdd}
XBUFHI vin 0 inphi pghi pghi vin ibhi lonchop_buf
XPASSHI vin 0 pghi vouthi lonchop_pass
VHOLDHI vouthi 0 1.2

.control
save v(vin) v(pglo) v(pghi)
echo "buffer_dc: operating point"
op
let low_v = v(pglo)
let high_margin_v = v(vin) - v(pghi)
echo "buffer_dc: VIN = $&v(vin)"
print low_v
print high_margin_v
quit
.endc
.end
