Lonchop test controller, routed gate netlist, one frame at 10 MHz
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../build/flow/lonchop_tctl.sp

.temp 27
.param vin=1.8

* With the default reltol of 1e-3 the flip-flops lose the 16th edge at a
* 0.5 or 1 ns step, so the tolerance is tightened as in the project's runs.
.option reltol=1e-4

* supplies
VVIN VIN 0 {vin}
VVSS VSS 0 0

* reset released at 100 ns
VRST RST_N 0 PWL(0 0 100n 0 102n {vin})

* frame 0xB0A5: MUX_EN 1, SEL 01, CHOP_DIS 1, reserved 0, key 0xA5
* TSCK rises at 250 ns + 100 ns per bit, TSDI changes on its falling edges
VTSCK TSCK 0 PWL(0 0 249n 0 251n {vin} 299n {vin} 301n 0 349n 0 351n {vin} 399n {vin} 401n 0
+ 449n 0 451n {vin} 499n {vin} 501n 0 549n 0 551n {vin} 599n {vin} 601n 0 649n 0 651n {vin} 699n {vin} 701n 0
+ 749n 0 751n {vin} 799n {vin} 801n 0 849n 0 851n {vin} 899n {vin} 901n 0 949n 0 951n {vin} 999n {vin} 1001n 0
+ 1049n 0 1051n {vin} 1099n {vin} 1101n 0 1149n 0 1151n {vin} 1199n {vin} 1201n 0 1249n 0 1251n {vin} 1299n {vin} 1301n 0
+ 1349n 0 1351n {vin} 1399n {vin} 1401n 0 1449n 0 1451n {vin} 1499n {vin} 1501n 0 1549n 0 1551n {vin} 1599n {vin} 1601n 0
+ 1649n 0 1651n {vin} 1699n {vin} 1701n 0 1749n 0 1751n {vin} 1799n {vin} 1801n 0)
VTSDI TSDI 0 PWL(0 0 200n 0 202n {vin} 300n {vin} 302n 0 400n 0 402n {vin} 600n {vin} 602n 0
+ 1000n 0 1002n {vin} 1100n {vin} 1102n 0 1200n 0 1202n {vin} 1300n {vin} 1302n 0
+ 1500n 0 1502n {vin} 1600n {vin} 1602n 0 1700n 0 1702n {vin} 1800n {vin} 1802n 0)

* controller, outputs loaded as in the SDC
XTCTL VIN VSS RST_N TSCK TSDI MUX_EN SEL1 SEL0 CHOP_DIS lonchop_tctl
CMUX MUX_EN 0 20f
CSEL1 SEL1 0 20f
CSEL0 SEL0 0 20f
CCHOP CHOP_DIS 0 20f

.control
set num_threads=1
save v(MUX_EN) v(SEL1) v(SEL0) v(CHOP_DIS) v(TSCK) i(VVIN)
tran 1n 2u

* outputs before the last edge and after the frame
meas tran mux_en_before find v(MUX_EN) at=1740n
meas tran chop_dis_before find v(CHOP_DIS) at=1740n
meas tran mux_en_v find v(MUX_EN) at=1900n
meas tran sel1_v find v(SEL1) at=1900n
meas tran sel0_v find v(SEL0) at=1900n
meas tran chop_dis_v find v(CHOP_DIS) at=1900n
meas tran load_delay_ns trig v(TSCK) val=0.9 rise=16 targ v(MUX_EN) val=0.9 rise=1
let load_delay_ns = load_delay_ns * 1e9
meas tran vin_current avg i(VVIN) from=200n to=2u
let vin_current_ua = -vin_current * 1e6
print load_delay_ns vin_current_ua
print mux_en_before chop_dis_before mux_en_v sel1_v sel0_v chop_dis_v
.endc
.end
