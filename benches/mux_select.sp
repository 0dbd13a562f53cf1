Lonchop test mux selection through the controller
.include harness_logic.inc
.include frame.inc
.param iload=1e-3

* CLK is held low, so the loop rests in one chopper phase and the run stays short
.param chop=0 chop_phase=0

* tester: reset released, then two selections in turn and a frame with a wrong key. Part 0 selects
* BT and FB, part 1 the pass gate and VOUT, so that no run is longer than three frames.
* The buffered readings rise from one frame to the next (BT, then FB, and the pass gate from the
* mux's off state), because the test buffer sinks only its bias current and ATEST falls at about
* 0.2 V/us into the tester's 50 pF. VOUT is read last, through its own switch, from either side.
.param part=0
VRST rsts 0 PWL(0 0 50n 0 52n {vdd})
RRST rsts rst_n 1k
XF0 sck0 sdi0 0 0 tester_frame command={part == 0 ? 14 : 12} start=100n level={vdd}
XF1 sck1 sdi1 sck0 sdi0 tester_frame command={part == 0 ? 10 : 8} start=3.3u level={vdd}
XF2 sck2 sdi2 sck1 sdi1 tester_frame command=8 key=164 start=6.5u level={vdd}
RSCK sck2 tsck 1k
RSDI sdi2 tsdi 1k
VPART part_level 0 {part}

.save v(unknown) v(part_level) v(atest) v(vout) v(xdut.xcore.fb) v(xdut.xcore.pg) v(xdut.xcore.bt) v(mux_en) v(sel1) v(sel0) v(xdut.xcore.tb_en) v(vin)
* Gear integration, set while the controller ran in transistors, where the trapezoidal rule cut
* the step for convergence while the circuit was static. It is kept so the readings compare.
.option method=gear
.control
tran 0.5n 9.6u 0 20n

* Check each frame 1.55 us after it loads. The command nets must carry the frame's bits, and ATEST
* must be within 50 mV of the selected node or have moved at least 50 mV towards it since the load,
* because the buffered path settles slowly at ss_cold.
let wrong = 0
let worst_mv = 0
let frame = 0
let sel1_bits = 0*vector(4)
let sel0_bits = 0*vector(4)
let sel1_bits[2] = 1
let sel1_bits[3] = 1
let sel0_bits[1] = 1
let sel0_bits[3] = 1
meas tran vin_level find v(vin) at=1u
meas tran part_v find v(part_level) at=1u
set selects = ( 3 1 )
if part_v > 0.5
  set selects = ( 2 0 )
end
foreach select $selects
  let load_time = 3.2u*frame + 1.7u
  let sample_time = 3.2u*frame + 3.2u
  let frame = frame + 1
  meas tran a_load find v(atest) at=$&load_time
  meas tran a find v(atest) at=$&sample_time
  meas tran n0 find v(vout) at=$&sample_time
  meas tran n1 find v(xdut.xcore.fb) at=$&sample_time
  meas tran n2 find v(xdut.xcore.pg) at=$&sample_time
  meas tran n3 find v(xdut.xcore.bt) at=$&sample_time
  meas tran mux_en_v find v(mux_en) at=$&sample_time
  meas tran sel1_v find v(sel1) at=$&sample_time
  meas tran sel0_v find v(sel0) at=$&sample_time
  let nodes = vector(4)
  let nodes[0] = n0
  let nodes[1] = n1
  let nodes[2] = n2
  let nodes[3] = n3
  let node_v = nodes[$select]
  let error_mv = 1000*abs(a - node_v)
  let approach_mv = 1000*(abs(a_load - node_v) - abs(a - node_v))
  let command_error = max(abs(mux_en_v - vin_level), max(abs(sel1_v - vin_level*sel1_bits[$select]), abs(sel0_v - vin_level*sel0_bits[$select])))
  let good = 1
  if command_error > 0.1*vin_level
    let good = 0
  end
  if error_mv > 50
    if approach_mv < 50
      let good = 0
    end
  end
  if good eq 0
    let wrong = wrong + 1
  end
  let worst_mv = max(worst_mv, error_mv)
  echo "mux_select: select $select reads $&a V at ATEST ($&a_load V at the load), the node is at $&node_v V"
end

* the wrong key must leave the mux off
meas tran mux_en_after find v(mux_en) at=9.5u
meas tran tb_en_after find v(xdut.xcore.tb_en) at=9.5u
let off_level = max(mux_en_after, tb_en_after)
echo "wrong_selects = $&wrong"
echo "select_error_mv = $&worst_mv"
echo "off_level_v = $&off_level"

* the logic must never have seen an x
meas tran unknown_max max v(unknown)
let logic_unknown = 0
if unknown_max > vin_level/2
  let logic_unknown = 1
end
echo "logic_unknown = $&logic_unknown"
.endc
.end
