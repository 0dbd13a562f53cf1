Lonchop pass-gate driver output swing into the pass gate
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/lonchop_drv.sp
.include ../spice/lonchop_pass.sp
.param vdd=1.8

* supply, 2 uA bias and the 3.125 uA replica sink of each driver
VIN vin 0 {vdd}
IBLO vin iblo 2u
IBHI vin ibhi 2u
IREPLO irlo 0 3.125u
IREPHI irhi 0 3.125u

* amplifier input at VSS
VLO eolo 0 0
XDRVLO vin 0 eolo pglo pglo vrlo iblo irlo lonchop_drv
XPASSLO vin 0 pglo voutlo lonchop_pass
VHOLDLO voutlo 0 1.2

* amplifier input at VIN
VHI eohi 0 {vdd}
XDRVHI vin 0 eohi pghi pghi vrhi ibhi irhi lonchop_drv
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
