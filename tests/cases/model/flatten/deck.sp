Flatten case
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include top.sp
.include leaf.sp
V1 a 0 1
.end
