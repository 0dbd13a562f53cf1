# Bench slips met while adding the test mode

## Controller netlist over several corners

With the gate-level controller given as `[[cell]] netlist = "build/flow/lonchop_tctl.sp"`, every `signoff sim` of a bench that uses it at more than one corner stopped at once with "schematic of lonchop_tctl: there is no file spice/lonchop_tctl.sp". One corner at a time ran. The cell now gives the same file as `schematic`, and `dc_error_unchopped` then ran at tt and ff_hot in one call.

## Load-step measure evaluated twice

With its `.meas` lines in the netlist and a `.control` block that calls `run`, `load_step` printed `undershoot_mv = failed` on the second evaluation, and the row was not measured (`signoff sim ... load_step --corner tt`). The measures moved into the control block, and the same run printed 11.26 mV.

## Reset pin probe in startup_pins

The first `startup_pins` runs asked for `v(xdut.rst_n)`, but RST_N is a port of `lonchop`, so its net sits at the top as `rst_n`. All three corners failed on the missing vector. The probe is now `v(rst_n)`.

## Overshoot figure under the wrong bench

When `startup_pins` was added to `signoff/lonchop.toml`, it was placed between the `post` and `as_printed` keys of `startup`, so `as_printed = ["overshoot_mv"]` went to `startup_pins`. The clean-clone CI run of commit ea8138c passed, but printed stretch row `startup_overshoot` as not measured, because signoff takes 0.92 mV against a 60 mV bar as a figure that may lack its prefix. The key is back under `startup`.
