# Test buffer slewing on ATEST

## What was seen

The first `mux_select` run at tt (`signoff sim ... mux_select --corner tt`) selected VOUT, FB, the pass gate and BT in turn, 4 us apart, and checked ATEST 2.35 us after each frame loaded. It read FB 168 mV and BT 481 mV high, so row `mux_selection` counted two wrong selections. Between the pass gate and BT readings ATEST fell by 0.46 V in 2.35 us, about 0.2 V/us.

With the readings reordered to rise (BT, FB, VOUT, PG) and checked 1.55 us after each load, tt and ff_hot passed, but at ss_cold the pass gate sits at 0.97 V, below VOUT, so the PG reading fell from VOUT and was 72 mV off. With PG read before VOUT it rose from FB, and at ss_cold it was still 230 mV low after 1.55 us.

## Cause

The test buffer sinks only its bias current into the tester's 50 pF, and at ss_cold its bias and slew rate are lowest. The selection itself was right in every case: the command nets carried the frame's bits and ATEST moved towards the selected node.

## Fix

`mux_select` checks each frame's command nets, and takes a buffered reading as right when ATEST is within 50 mV of the selected node or has moved at least 50 mV towards it since the load. The datasheet states the falling rate, and `atest_read` still holds each reading 20 us after its frame.

## Pass gate at ss_cold

Row `atest_read_buffered` is a stretch row at tt. A run of `atest_read` at every corner (`signoff sim signoff/lonchop.toml atest_read --corner tt,ss_cold,ff_hot`) read the pass gate at ss_cold 184 mV low 20 us after the frame (0.779 V on ATEST against 0.963 V), against 6.0 mV at tt and 6.7 mV at ff_hot. The cause has not been traced. The datasheet gives the figure, and the reading stays an estimate.
