* Lonchop bench board

.param iload=1e-3 esr=0.1
.param chop=1 chop_phase=0 clk_delay=50n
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
