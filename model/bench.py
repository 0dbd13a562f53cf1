# Lonchop model benches
import csv
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import equations, spice  # noqa: E402

DECKS = spice.ROOT / "model" / "decks"
SEEDS = (101, 102, 103, 104, 105)
PAIR_GATES = {"ga", "gb"}
PAIR_MODEL = "sky130_fd_pr__nfet_01v8_lvt"
NOISE_PARTS = re.compile(r"(\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)|_(1overf|thermal))$")


def say(text):
    print(f"model: {text}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise spice.SimulationError(f"not run by signoff, missing {', '.join(missing)}")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return folder, header, netlist, os.environ["SIGNOFF_CORNER"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Block simulations

def simulate_driver(folder, header, netlist):
    deck = spice.write_deck(DECKS / "driver.sp", folder, header, netlist)
    values = spice.run_deck(deck, ["vr_v", "rep_v", "fb_v", "vout_v", "eo_1ma_v", "pg_1ma_v", "driver_gain"])
    return equations.Driver(
        divider_ratio=equations.divider_ratio(values["vout_v"], values["fb_v"]),
        vr=values["vr_v"], replica=values["rep_v"], eo_1ma=values["eo_1ma_v"],
        pg_1ma=values["pg_1ma_v"], gain=values["driver_gain"])


def simulate_amplifier(folder, header, netlist):
    deck = spice.write_deck(DECKS / "amplifier.sp", folder, header, netlist)
    values = spice.run_deck(deck, ["offset0_mv", "gain0", "offset1_mv", "gain1"])
    return [equations.Amplifier(offset=1e-3 * values[f"offset{phase}_mv"], gain=values[f"gain{phase}"])
            for phase in (0, 1)]


def simulate_sample(folder, header, netlist):
    driver = simulate_driver(folder, header, netlist)
    phases = simulate_amplifier(folder, header, netlist)
    return driver, phases, equations.static_error(driver, phases)


# Output error bench

def run_model():
    folder, header, netlist, corner = environment()

    # The chopping residual's transient is the longest run and needs nothing from the
    # block simulations, so it runs in a second ngspice process beside them.
    say(f"{corner}: chopping residual from a 10 us transient of the regulator, beside the block simulations")
    deck = spice.write_deck(DECKS / "residual.sp", folder / "residual", header, netlist)
    with ThreadPoolExecutor(max_workers=1) as pool:
        residual_run = pool.submit(spice.run_deck, deck, ["static0_mv", "static1_mv", "chopped_mv", "residual_mv"])

        say(f"{corner}: driver, replica and divider at 1 mA, amplifier in both static phases")
        driver, phases, terms = simulate_sample(folder / "nominal", header, netlist)
        say(f"{corner}: divider ratio {driver.divider_ratio:.6f}, V_R {driver.vr:.4f} V, "
            f"EO at 1 mA {driver.eo_1ma:.4f} V, driver gain {driver.gain:.3f}")
        for phase, amplifier in enumerate(phases):
            say(f"{corner}: phase {phase} offset {1e3 * amplifier.offset:.4f} mV, gain {amplifier.gain:.2f}")

        say(f"{corner}: mismatch samples at seeds {', '.join(str(seed) for seed in SEEDS)}")
        sample_errors = []
        for seed in SEEDS:
            sample_header = spice.mismatch_header(header, seed)
            _, _, sample_terms = simulate_sample(folder / f"seed_{seed}", sample_header, netlist)
            sample_errors.append(sample_terms["error"])
            say(f"{corner}: seed {seed} static error {sample_terms['error']:.4f} mV "
                f"(divider {sample_terms['divider']:.4f}, offset {sample_terms['offset']:.4f}, "
                f"finite gain {sample_terms['finite_gain']:.4f})")

        residual = residual_run.result()["residual_mv"]
    say(f"{corner}: chopping residual {residual:.4f} mV")

    say(f"{corner}: transistors, the whole regulator as in the dc_error bench")
    deck = spice.write_deck(spice.ROOT / "benches" / "dc_error.sp", folder / "transistors", header, netlist)
    transistors = spice.run_deck(deck, ["offset_mv", "error_mv"])

    say(f"{corner}: static error, model {terms['error']:.4f} mV, transistors {transistors['offset_mv']:.4f} mV")
    figure("dc_error_delta_mv", abs(terms["error"] - transistors["offset_mv"]))
    figure("dc_error_mv", terms["error"])
    figure("transistor_dc_error_mv", transistors["offset_mv"])
    for name in ("divider", "offset", "finite_gain", "driver", "replica"):
        figure(f"{name}_mv", terms[name])
    figure("residual_mv", residual)
    figure("error_mv", abs(terms["error"] + residual))
    figure("spread_mv", equations.spread(sample_errors))
    figure("worst_error_mv", equations.worst_error(sample_errors, residual))
    return 0


# Noise bench

def amplifier_lines(netlist):
    """The words of each instance line inside the lonchop_ea subcircuit of the netlist."""
    inside = False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "lonchop_ea"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            yield words


def amplifier_devices(netlist):
    """Transistors of lonchop_ea in the netlist: instance name to (model, drain, gate, source)."""
    devices = {}
    for words in amplifier_lines(netlist):
        if len(words) >= 6 and "fet" in words[5].lower():
            devices[words[0].lower()] = (words[5].lower(), *(word.lower() for word in words[1:4]))
    return devices


def amplifier_resistors(netlist):
    """Resistors of lonchop_ea in the netlist: instance name to its two terminals."""
    resistors = {}
    for words in amplifier_lines(netlist):
        if len(words) >= 5 and "res_" in words[4].lower():
            resistors[words[0].lower()] = (words[1].lower(), words[2].lower())
    return resistors


def resistor_chain(resistors, start, end):
    """Instances of the resistor string from one net to another (R_EA runs from EO to VR)."""
    chain, net, previous = [], start, None
    for _ in range(len(resistors)):
        steps = [name for name, nets in resistors.items() if net in nets and name != previous]
        if len(steps) != 1:
            break
        previous = steps[0]
        chain.append(previous)
        first, second = resistors[previous]
        net = second if first == net else first
        if net == end:
            return chain
    raise spice.SimulationError(f"no single resistor string from {start} to {end} in lonchop_ea")


def pair_devices(netlist):
    """The input pair's fingers: lvt nfets gated by GA or GB with a drain or source on TAIL."""
    return [name for name, (model, drain, gate, source) in amplifier_devices(netlist).items()
            if model == PAIR_MODEL and gate in PAIR_GATES and "tail" in (drain, source)]


def describe(device, amplifier):
    """A device name with its model and nets when it belongs to the amplifier."""
    instance = device.split(".")[-1]
    if device.startswith("m.xdut.xea.") and instance in amplifier:
        model, drain, gate, source = amplifier[instance]
        return f"{device} ({model.replace('sky130_fd_pr__', '')}, drain {drain}, gate {gate}, source {source})"
    return device


def device_of(vector):
    """Device name of an onoise vector, without the prefix and the sky130 wrapper's inner device."""
    name = re.sub(r"^onoise[._]", "", vector)
    name = re.sub(r"\.m?sky130_fd_pr__\w+$", "", name)
    return name


def run_noise():
    folder, header, netlist, corner = environment()
    if re.search(r"g5v0d10v5", netlist, re.IGNORECASE):
        raise spice.SimulationError("netlist holds a g5v0d10v5 device, whose thermal noise the kit gives negative when on")

    say(f"{corner}: .noise of the whole regulator at 10 mA, chopper static in phase 0")
    deck = spice.write_deck(DECKS / "noise.sp", folder / "noise", header, netlist)
    printed = spice.run_deck(deck, ["vout_v", "total_uvrms"])
    if "KLU" in deck.with_suffix(".log").read_text():
        raise spice.SimulationError("the noise run used KLU, which gives wrong .noise results")
    vectors = spice.read_raw(deck.parent / "noise.raw")
    frequency = vectors.pop("frequency")
    total = vectors.pop("onoise_spectrum")
    vectors.pop("inoise_spectrum", None)

    # Remove the pair's flicker by its own per-device terms, so that every other device keeps its flicker
    pair = pair_devices(netlist)
    if not pair:
        raise spice.SimulationError("no input pair devices found in lonchop_ea")
    flicker_names = [f"onoise.m.xdut.xea.{device}.m{PAIR_MODEL}.1overf" for device in pair]
    missing = [name for name in flicker_names if name not in vectors]
    if missing:
        raise spice.SimulationError(f"no flicker term for {missing[0]}")
    pair_flicker = np.array([vectors[name] for name in flicker_names])
    estimate = equations.remove_flicker(total, pair_flicker)
    say(f"{corner}: removed the flicker of {len(pair)} input pair fingers")

    # Integrate each device's own total, the pair's without its flicker
    contributions = {}
    divider_power = np.zeros_like(frequency)
    for name, density in vectors.items():
        if NOISE_PARTS.search(name):
            continue
        device = device_of(name)
        if device.startswith("m.xdut.xea.") and device.split(".")[-1] in pair:
            density = equations.remove_flicker(density, [vectors[f"{name}.1overf"]])
        contributions[device] = equations.integrate_noise(frequency, density) * 1e6
        if ".xdut.xdiv." in device:
            divider_power += density ** 2
    divider = equations.integrate_noise(frequency, np.sqrt(divider_power)) * 1e6
    if not np.isfinite(divider) or divider <= 0:
        raise spice.SimulationError(f"the divider's poly resistors give {divider} uVrms of noise")
    load = resistor_chain(amplifier_resistors(netlist), "eo", "vr")
    load_power = sum(value ** 2 for device, value in contributions.items()
                     if any(device.startswith(f"r.xdut.xea.{name}.") for name in load))
    rea = float(np.sqrt(load_power))
    if not np.isfinite(rea) or rea <= 0:
        raise spice.SimulationError(f"R_EA's poly resistors give {rea} uVrms of noise")

    noise = equations.integrate_noise(frequency, estimate) * 1e6
    with_flicker = equations.integrate_noise(frequency, total) * 1e6
    say("noise_uvrms below is an estimate: ngspice has no periodic noise analysis and its devices are silent "
        "in transient, so it comes from .noise with the chopper static and the input pair's flicker removed")
    amplifier = amplifier_devices(netlist)
    for rank, (device, value) in enumerate(equations.largest(contributions, 8), start=1):
        say(f"{corner}: contributor {rank} {describe(device, amplifier)} {value:.3f} uVrms")

    blocks = {}
    for device, value in contributions.items():
        parts = device.split(".")
        block = parts[2] if len(parts) > 2 and parts[1] == "xdut" else "bench"
        blocks[block] = blocks.get(block, 0.0) + value ** 2
    for block, power in equations.largest(blocks, len(blocks)):
        say(f"{corner}: block {block} {np.sqrt(power):.3f} uVrms")

    write_spectrum(folder / "noise_spectrum.csv", frequency, total, estimate, np.sqrt(divider_power))
    figure("noise_uvrms", noise)
    figure("noise_with_pair_flicker_uvrms", with_flicker)
    figure("ngspice_total_uvrms", printed["total_uvrms"])
    figure("divider_uvrms", divider)
    figure("rea_uvrms", rea)
    figure("vout_v", printed["vout_v"])
    return 0


def write_spectrum(path, frequency, total, estimate, divider):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz", "total_v_rthz", "estimate_v_rthz", "divider_v_rthz"])
        for row in zip(frequency, total, estimate, divider):
            writer.writerow([f"{value:.6e}" for value in row])


def main(argv):
    benches = {"model": run_model, "noise": run_noise}
    if len(argv) != 2 or argv[1] not in benches:
        print(f"usage: {argv[0]} {'|'.join(benches)}", file=sys.stderr)
        return 2
    try:
        return benches[argv[1]]()
    except (spice.SimulationError, ValueError, OSError) as error:
        print(f"model: failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
