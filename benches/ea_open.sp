* lonchop_ea open-loop bench
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../spice/lonchop_ea.sp
.temp 27
.param vsup=1.8
.csparam vsup={vsup}

* supply and inputs through their source impedances
VIN vin 0 {vsup}
VREFS refs 0 0.6
RREF refs ref 10k
VFBS fbs 0 0.6 ac 1
RFB fbs fb 30k

* non-overlapping 10 MHz clocks, 1 ns edges, 2 ns dead time, phase 0 at t = 0
VP1 p1 0 dc {vsup} pulse({vsup} 0 48n 1n 1n 51n 100n)
VP1B p1b 0 dc 0 pulse(0 {vsup} 48n 1n 1n 51n 100n)
VP2 p2 0 dc 0 pulse(0 {vsup} 50n 1n 1n 47n 100n)
VP2B p2b 0 dc {vsup} pulse({vsup} 0 50n 1n 1n 47n 100n)

* bias currents at tt
ITAIL vin itail 8u
IPB ipb 0 4u
INB vin inb 2u
IREP irep 0 3.1u

* buffer input and wire
CEO eo 0 50f

X1 vin 0 ref fb eo p1 p1b p2 p2b itail ipb inb irep lonchop_ea

.control
set wr_singlescale
let phase0 = 1

* nominal devices first
alterparam MC_MM_SWITCH=0
reset
echo "ea_open: nominal tt, 1.8 V, 27 C"

op
let isup = -i(vin)
let ch2drop = v(x1.da) - v(x1.sb)
let tailvds = v(x1.tail)
echo "supply current (uA), CH2 drop (mV), tail V_DS (mV), V_R (V):"
print isup*1e6 ch2drop*1e3 tailvds*1e3 v(irep)
let eovr = v(eo) - v(irep)
set eovrstatic = $&eovr

* gain, swing and offset in each static phase
* phase 0, P1 high
alter vp1 dc=$&vsup
alter vp1b dc=0
alter vp2 dc=0
alter vp2b dc=$&vsup
echo "phase 0: DC sweep of FB"
dc vfbs 0.57 0.63 0.1m
let gain = deriv(v(eo))
let top = vsup - v(eo)
meas dc fbbal when v(eo)=v(irep)
meas dc a_vr find gain when v(eo)=v(irep)
meas dc a_top020 find gain when top=0.2
meas dc a_top025 find gain when top=0.25
meas dc a_eo030 find gain when v(eo)=0.3
meas dc eomax max v(eo)
meas dc eomin min v(eo)
let vos = (fbbal - 0.6)*1e3
let swingtop = vsup - eomax
echo "phase 0: offset (mV), A at V_R, A at VIN-0.2, A at VIN-0.25, A at 0.3 V, VIN-EO max, EO min (V) at +-30 mV"
print vos a_vr a_top020 a_top025 a_eo030 swingtop eomin
echo "phase 0: EO pole"
ac dec 40 10k 1g
let ain = abs(v(eo)/v(fbs))
let aeo = abs(v(eo)/(v(x1.gb)-v(x1.ga)))
meas ac a_ac find aeo at=10k
let a3 = a_ac/sqrt(2)
meas ac f_eo when aeo=a3
let ain0 = ain[0]/sqrt(2)
meas ac f_fb when ain=ain0
echo "phase 0: EO pole from the gates, -3 dB from the FB source (Hz)"
print f_eo f_fb

* phase 1, P2 high
alter vp1 dc=0
alter vp1b dc=$&vsup
alter vp2 dc=$&vsup
alter vp2b dc=0
echo "phase 1: DC sweep of FB"
dc vfbs 0.57 0.63 0.1m
let gain = deriv(v(eo))
let top = vsup - v(eo)
meas dc fbbal when v(eo)=v(irep)
meas dc a_vr find gain when v(eo)=v(irep)
meas dc a_top020 find gain when top=0.2
meas dc a_top025 find gain when top=0.25
meas dc a_eo030 find gain when v(eo)=0.3
meas dc eomax max v(eo)
meas dc eomin min v(eo)
let vos = (fbbal - 0.6)*1e3
let swingtop = vsup - eomax
echo "phase 1: offset (mV), A at V_R, A at VIN-0.2, A at VIN-0.25, A at 0.3 V, VIN-EO max, EO min (V) at +-30 mV"
set avr = $&a_vr
print vos a_vr a_top020 a_top025 a_eo030 swingtop eomin
echo "phase 1: EO pole"
ac dec 40 10k 1g
let ain = abs(v(eo)/v(fbs))
let aeo = abs(v(eo)/(v(x1.gb)-v(x1.ga)))
meas ac a_ac find aeo at=10k
let a3 = a_ac/sqrt(2)
meas ac f_eo when aeo=a3
let ain0 = ain[0]/sqrt(2)
meas ac f_fb when ain=ain0
echo "phase 1: EO pole from the gates, -3 dB from the FB source (Hz)"
print f_eo f_fb

* gate capacitance of the clock pins, phase 0
alter vp1 dc=$&vsup
alter vp1b dc=0
alter vp2 dc=0
alter vp2b dc=$&vsup
alter vfbs ac=0
foreach clk vp1 vp1b vp2 vp2b
  alter $clk ac=1
  ac lin 1 10meg 10meg
  let cclk = abs(imag(i($clk)))/(2*pi*10e6)*1e15
  echo "gate capacitance on $clk in phase 0 (fF):"
  print cclk
  alter $clk ac=0
end

* chopped transient on nominal devices, for the chopper's own residual
echo "transient, nominal devices, 10 MHz chopping"
save eo irep
tran 0.1n 1.5u 0 0.2n
meas tran eo_pp pp v(eo) from=1u to=1.5u
meas tran eo_avg avg v(eo) from=1u to=1.5u
meas tran vr_avg avg v(irep) from=1u to=1.5u
let residual = -((eo_avg - vr_avg) - $eovrstatic)/$avr*1e3
echo "EO ripple (mV pp), chopping residual at the input (mV):"
print eo_pp*1e3 residual

* offsets on mismatch samples
alterparam MC_MM_SWITCH=1
echo "input offset (mV) per seed: phase 0, phase 1, mean"
foreach seed 1 2 3 4 5
  setseed $seed
  reset
  alter vp1 dc=$&vsup
  alter vp1b dc=0
  alter vp2 dc=0
  alter vp2b dc=$&vsup
  dc vfbs 0.57 0.63 0.1m
  meas dc fb0 when v(eo)=v(irep)
  set vos0 = $&fb0
  alter vp1 dc=0
  alter vp1b dc=$&vsup
  alter vp2 dc=$&vsup
  alter vp2b dc=0
  dc vfbs 0.57 0.63 0.1m
  meas dc fb1 when v(eo)=v(irep)
  let vos0 = ($vos0 - 0.6)*1e3
  let vos1 = (fb1 - 0.6)*1e3
  let vosmean = (vos0 + vos1)/2
  echo "seed $seed: $&vos0 $&vos1 $&vosmean"
  if $seed = 1
    set vosmean1 = $&vosmean
  end
end

* chopped transient on seed 1 at balance
setseed 1
reset
alter vp1 dc=$&vsup
alter vp1b dc=0
alter vp2 dc=0
alter vp2b dc=$&vsup
echo "transient, seed 1, 10 MHz chopping"
save eo irep
tran 0.1n 2u 0 0.2n
meas tran eo_pp pp v(eo) from=1u to=2u
meas tran eo_avg avg v(eo) from=1u to=2u
meas tran vr_avg avg v(irep) from=1u to=2u
let vos_chop = -(eo_avg - vr_avg)/$avr*1e3
echo "EO ripple (mV pp), EO - V_R mean (mV), input offset while chopping (mV), against the static mean of seed 1:"
let eo_vr = (eo_avg - vr_avg)*1e3
let vos_static = $vosmean1
print eo_pp*1e3 eo_vr vos_chop vos_static
.endc
.end
