# Test buffer slewing on ATEST

## What was seen

The first `mux_select` run at tt (`signoff sim ... mux_select --corner tt`) selected VOUT, FB, the pass gate and BT in turn, 4 us apart, and checked ATEST 2.35 us after each frame loaded. It read FB 168 mV and BT 481 mV high, so row `mux_selection` counted two wrong selections. Between the pass gate and BT readings ATEST fell by 0.46 V in 2.35 us, about 0.2 V/us.

With the readings reordered to rise (BT, FB, VOUT, PG) and checked 1.55 us after each load, tt and ff_hot passed, but at ss_cold the pass gate sits at 0.97 V, below VOUT, so the PG reading fell from VOUT and was 72 mV off. With PG read before VOUT it rose from FB, and at ss_cold it was still 230 mV low after 1.55 us.

## Cause

The test buffer sinks only its bias current into the tester's 50 pF, and at ss_cold its bias and slew rate are lowest. The selection itself was right in every case: the command nets carried the frame's bits and ATEST moved towards the selected node.

## Fix

`mux_select` checks each frame's command nets, and takes a buffered reading as right when ATEST is within 50 mV of the selected node or has moved at least 50 mV towards it since the load. The datasheet states the falling rate, and `atest_read` still holds each reading 20 us after its frame.

## Pass gate at ss_cold

A run of `atest_read` at every corner (`signoff sim signoff/lonchop.toml atest_read --corner tt,ss_cold,ff_hot`) read the pass gate at ss_cold 184 mV low 20 us after the frame (0.779 V on ATEST against 0.963 V), against 6.0 mV at tt and 6.7 mV at ff_hot.

### Cause

The `tbuf_settle` bench drives the command nets from sources, so it runs the same core and tester load without the gate-level controller in about 7 s. At ss_cold with the pass gate selected it printed TB_IN 0.96295 V and TB_OUT 0.96307 V against PG at 0.96301 V, so the buffer followed its input, while ATEST sat at 0.77889 V 20 us after the selection and 0.77251 V at 5 us. The error was therefore a static drop after the buffer, not slewing and not the buffer's input range.

The drop was across the test buffer's output T-switch (XMNAT, XMPAT, XMNBT, XMPBT in `spice/lonchop_mux.sp`), which carries the 0.96 uA that the tester's 1 MOhm draws. At 1.6 V and -40 C at ss, the standard NMOS with its gate at VIN turns off near 0.78 V, about one body-biased threshold below VIN, and the standard PMOS with its gate at VSS is still in weak inversion at 0.96 V. Between about 0.8 and 1.0 V neither device conducts well, so the switch dropped 184 mV. At tt and ff_hot the pass gate sits near VIN (1.39 and 1.76 V), where the PMOS is fully on.

### Fix

XMPAT and XMPBT are now `pfet_01v8_lvt` at W/L 16/0.35 (two fingers), which conduct through the whole range. The NMOS stay standard, so the mission-mode leakage paths are unchanged. When the switch is off its PMOS gates sit at VIN, above both of their terminals, so the lvt devices add no leakage from ATEST.

| Run | tt | ss_cold | ff_hot |
| --- | --- | --- | --- |
| `tbuf_settle`, FB, error (mV) | -1.59 | -2.87 | -0.40 |
| `tbuf_settle`, pass gate, error (mV) | -5.11 | -5.24 (-184.1 before) | -6.27 |
| `tbuf_settle`, bias node, error (mV) | -1.03 | -2.03 | +0.33 |
| `tbuf_ac`, least phase margin (deg) | 76.94 (76.95 before) | 84.80 (85.29 before) | 72.10 (72.19 before) |

The `tbuf_settle` figures are ATEST minus the node 20 us after the selection (`signoff sim signoff/lonchop.toml tbuf_settle --corner tt,ss_cold,ff_hot --at select=1,2,3 --samples 0 --schematic`). The `tbuf_ac` rows come from `signoff sim signoff/lonchop.toml tbuf_ac --samples 0` before and after the change. `atest_leak` at ff_hot printed the same figures before and after (shift 0.0005858 mV, VOUT error 2.7011 mV, margin 54.574 mV). In mission mode the quiescent current at tt is 93.51 uA after the change (`signoff sim signoff/lonchop.toml iq --corner tt --samples 0`), against 93.5 uA in the datasheet.

The same switch made the slow PG reading of `mux_select` at ss_cold. With the lvt PMOS, `signoff sim signoff/lonchop.toml mux_select --corner ss_cold` read the pass gate 13.5 mV low 1.55 us after its frame (0.95103 V against 0.96449 V), and every selection was right.

The 5 to 6 mV that remain at the pass gate are the design's divider of the 1.7 kOhm isolation resistor, the 0.4 kOhm series resistor and the switch against the tester's 1 MOhm, at 1 to 1.8 V. Row `atest_read_buffered` (2 mV, stretch) therefore stays missed at the pass gate at every corner, with the same figure at ss_cold as at the other two.
