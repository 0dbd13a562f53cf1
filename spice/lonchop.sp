* Lonchop
.include lonchop_core.sp
.include lonchop_pulldown.sp

* Everything but the controller, with the command nets as ports, so that a bench can drive them
* from the controller in transistors or as logic
.subckt lonchop_pins VIN VSS VOUT SENSE VREF CLK IBIAS ATEST TSCK TSDI RST_N MUX_EN SEL1 SEL0 CHOP_DIS
XCORE VIN VSS VOUT SENSE VREF CLK IBIAS ATEST MUX_EN SEL1 SEL0 CHOP_DIS lonchop_core

* pull-downs on the test pins and the command nets
XPD VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS lonchop_pulldown

* command nets run about 100 um from the controller to the mux and the clock generator
CWMEN MUX_EN VSS 10f
CWSEL1 SEL1 VSS 10f
CWSEL0 SEL0 VSS 10f
CWCDIS CHOP_DIS VSS 10f
.ends lonchop_pins

.subckt lonchop VIN VSS VOUT SENSE VREF CLK IBIAS ATEST TSCK TSDI RST_N
XPINS VIN VSS VOUT SENSE VREF CLK IBIAS ATEST TSCK TSDI RST_N MUX_EN SEL1 SEL0 CHOP_DIS lonchop_pins
XTCTL VIN VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS lonchop_tctl
.ends lonchop
