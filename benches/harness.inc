* Lonchop bench harness
.include ../spice/lonchop_core.sp

.param iload=1e-3 esr=0.1
.param chop=1 chop_phase=0 chop_dis=0 clk_delay=50n
.param mux_en0=0 mux_en=0 mux_delay=1u sel1=0 sel0=0
.param vstart=1 ramp=1u clk_level={vdd}
.param vac=0 iac=0
.param rref=10k

* supply and 1 uA bench reference
VIN vin 0 PWL(0 {vstart*vdd} {ramp} {vdd})
IBIAS vin ibias PWL(0 {1u*min(vstart, 1)} {ramp} 1u)

* reference through its source impedance
VREFS vrefs 0 0.6
RREF vrefs vref {rref}

* chopping clock, 1 kOhm and 2 ns edges; static at chop_phase when chop = 0
VCLK clks 0 PULSE({(1-chop)*chop_phase*clk_level} {chop*clk_level+(1-chop)*chop_phase*clk_level} {clk_delay} 2n 2n 48n 100n)
RCLK clks clk 1k

* test pins, driven as logic through 1 kOhm
VMEN mens 0 PULSE({mux_en0*vdd} {mux_en*vdd} {mux_delay} 2n 2n 1 2)
RMEN mens mux_en 1k
VSEL1 sel1s 0 {sel1*vdd}
RSEL1 sel1s sel1 1k
VSEL0 sel0s 0 {sel0*vdd}
RSEL0 sel0s sel0 1k
VCDIS cdiss 0 {chop_dis*vdd}
RCDIS cdiss chop_dis 1k

XDUT vin 0 vout sense vref clk ibias atest mux_en sel1 sel0 chop_dis lonchop_core

* SENSE tied to VOUT through the loop probe, which is idle unless vac or iac is set
VPROBE vout sense DC 0 AC {vac}
IPROBE 0 vout DC 0 AC {iac}

* off-chip load, 470 nF with ESR, and an ammeter for its current
CLOAD vout vesr 470n
RESR vesr vcap {esr}
VCAP vcap 0 0
ILOAD vout 0 {iload}

* tester on ATEST
RTEST atest 0 1meg
CTEST atest 0 50p
