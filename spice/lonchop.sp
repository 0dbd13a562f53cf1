* Lonchop
.include lonchop_core.sp
.include lonchop_pulldown.sp

.subckt lonchop VIN VSS VOUT SENSE VREF CLK IBIAS ATEST TSCK TSDI RST_N
XCORE VIN VSS VOUT SENSE VREF CLK IBIAS ATEST MUX_EN SEL1 SEL0 CHOP_DIS lonchop_core

* test controller and its pull-downs
XPD VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS lonchop_pulldown
XTCTL VIN VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS lonchop_tctl

* command nets run about 100 um from the controller to the mux and the clock generator
CWMEN MUX_EN VSS 10f
CWSEL1 SEL1 VSS 10f
CWSEL0 SEL0 VSS 10f
CWCDIS CHOP_DIS VSS 10f
.ends lonchop
