"""Error and noise model of cadrung."""

import argparse
import importlib.util
import math
import os
import sys
import time
from pathlib import Path

# Pin OpenBLAS to one thread before numpy loads, since its threads spin against the simulators.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy  # noqa: E402

from cadrung import model_runs  # noqa: E402
from cadrung.model_runs import SimulationError  # noqa: E402

CODES = 1024
FIRST_CODE = 128
LAST_CODE = 1023
SOURCE_RESISTANCE = 10.0
WORKING_CURRENT = 3e-6
NOISE_BAND = (10.0, 1e6)

# Take the ladder's cells and wiring from its netlist writer
_spec = importlib.util.spec_from_file_location(
    "gen_ladder", Path(__file__).resolve().parent.parent / "spice" / "gen_ladder.py")
gen_ladder = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(gen_ladder)


class Ladder:
    """Nodal network of unit cells, each a resistor in series with its switch."""

    def __init__(self):
        self.cells = gen_ladder.expected_cells()
        self.switch_end, self.resistor_end, self.gate = zip(*(gen_ladder.connections(cell) for cell in self.cells))
        nodes = sorted(set(self.switch_end + self.resistor_end) - {"AVSS"})

        # Keep the nodes between cells and fold each leg's inner node into its neighbours
        touching = {node: [index for index, cell in enumerate(self.cells)
                           if node in (self.switch_end[index], self.resistor_end[index])] for node in nodes}
        self.inner = [node for node in nodes if node.endswith("_mid")]
        self.kept = [node for node in nodes if node not in self.inner]
        self.position = {node: index for index, node in enumerate(self.kept)}
        self.touching = touching
        for node in self.inner:
            others = {self.other_end(index, node) for index in touching[node]}
            if others & set(self.inner):
                raise ValueError(f"inner node {node} touches another inner node")

    def other_end(self, index, node):
        return self.resistor_end[index] if self.switch_end[index] == node else self.switch_end[index]

    def conducting(self, codes):
        """Which cells conduct at each code, as a (codes, cells) array."""
        codes = numpy.asarray(codes)
        legs_on = codes // 128
        columns = []
        for gate in self.gate:
            if gate == "ON":
                state = numpy.ones(codes.shape, dtype=bool)
            else:
                kind, index = gate.split("_")
                index = int(index)
                on = (legs_on > index) if kind[0] == "S" else ((codes >> index) & 1).astype(bool)
                state = on if kind[1] == "R" else ~on
            columns.append(state)
        return numpy.stack(columns, axis=-1)

    def solve(self, resistance, conducting, vref, source_resistance=SOURCE_RESISTANCE):
        """Node voltages for cell resistances (..., cells) and conducting cells (codes, cells).

        Returns a dictionary of (..., codes) arrays, inner nodes included.
        """
        conductance = numpy.where(conducting, 1.0 / resistance, 0.0)
        shape = conductance.shape[:-1]
        size = len(self.kept)
        matrix = numpy.zeros(shape + (size, size))
        current = numpy.zeros(shape + (size,))

        def stamp(first, second, value):
            for here, there in ((first, second), (second, first)):
                if here == "AVSS":
                    continue
                row = self.position[here]
                matrix[..., row, row] += value
                if there != "AVSS":
                    matrix[..., row, self.position[there]] -= value

        # Stamp the cells between kept nodes
        for index in range(len(self.cells)):
            ends = (self.switch_end[index], self.resistor_end[index])
            if not set(ends) & set(self.inner):
                stamp(*ends, conductance[..., index])

        # Fold each inner node into its neighbours, star to mesh
        for node in self.inner:
            links = [(self.other_end(index, node), conductance[..., index]) for index in self.touching[node]]
            total = sum(value for _, value in links)
            for first in range(len(links)):
                for second in range(first + 1, len(links)):
                    stamp(links[first][0], links[second][0], links[first][1] * links[second][1] / total)

        # Feed VREF through the reference source
        row = self.position["VREF"]
        matrix[..., row, row] += 1.0 / source_resistance
        current[..., row] += vref / source_resistance

        solution = numpy.linalg.solve(matrix, current[..., None])[..., 0]
        voltages = {node: solution[..., self.position[node]] for node in self.kept}
        voltages["AVSS"] = numpy.zeros(shape)
        for node in self.inner:
            links = [(self.other_end(index, node), conductance[..., index]) for index in self.touching[node]]
            total = sum(value for _, value in links)
            voltages[node] = sum(value * voltages[other] for other, value in links) / total
        return voltages

    def switch_levels(self, voltages):
        """Level of each cell's switch end, as a (..., cells) array."""
        return numpy.stack([voltages[node] for node in self.switch_end], axis=-1)


class Switch:
    """On-resistance of the unit switch against the level of its switch end."""

    def __init__(self, levels, resistance):
        self.levels = numpy.asarray(levels, dtype=float)
        self.resistance = numpy.asarray(resistance, dtype=float)
        if numpy.any(numpy.diff(self.levels) <= 0) or numpy.any(self.resistance <= 0):
            raise SimulationError("switch sweep is not a rising level with positive resistance")

    def __call__(self, level):
        level = numpy.asarray(level)
        if numpy.any(level < self.levels[0] - 1e-3) or numpy.any(level > self.levels[-1] + 1e-3):
            raise SimulationError("a switch level lies outside the swept range")
        return numpy.interp(level, self.levels, self.resistance)


class Follower:
    """Buffer output as its input plus its offset and its follower error."""

    def __init__(self, inputs, outputs, midscale=0.6):
        self.inputs = numpy.asarray(inputs, dtype=float)
        outputs = numpy.asarray(outputs, dtype=float)
        if numpy.any(numpy.diff(self.inputs) <= 0):
            raise SimulationError("follower sweep does not rise")
        self.offset = float(numpy.interp(midscale, self.inputs, outputs)) - midscale
        self.error = outputs - self.inputs - self.offset

    def __call__(self, vin, offset_shift=0.0):
        vin = numpy.asarray(vin)
        if numpy.any(vin < self.inputs[0] - 1e-6) or numpy.any(vin > self.inputs[-1] + 1e-6):
            raise SimulationError("an input level lies outside the follower sweep")
        return vin + self.offset + offset_shift + numpy.interp(vin, self.inputs, self.error)


class Model:
    """cadrung from its unit cell, switch and follower."""

    def __init__(self, unit_resistance, switch, follower, vref, source_resistance=SOURCE_RESISTANCE):
        self.ladder = Ladder()
        self.source_resistance = source_resistance
        self.unit_resistance = unit_resistance
        self.switch = switch
        self.follower = follower
        self.vref = vref
        self.codes = numpy.arange(CODES)
        self.conducting = self.ladder.conducting(self.codes)

    def ladder_voltages(self, mismatch=None, switch_mismatch=None, iterations=4):
        """Solve the ladder, moving each switch's on-resistance with its level until it settles."""
        cells = len(self.ladder.cells)
        unit = self.unit_resistance * (1.0 + (numpy.zeros(cells) if mismatch is None else mismatch))
        spread = 1.0 + (numpy.zeros(cells) if switch_mismatch is None else switch_mismatch)
        levels = numpy.zeros((CODES, cells))
        for _ in range(iterations):
            resistance = unit[..., None, :] + self.switch(levels) * spread[..., None, :]
            voltages = self.ladder.solve(resistance, self.conducting, self.vref, self.source_resistance)
            levels = self.ladder.switch_levels(voltages)
        return voltages

    def transfer(self):
        """VOUT at every code."""
        return self.follower(self.ladder_voltages()["LOUT"])


def inl(levels):
    """INL in LSB at every code, from the end-point line through codes 128 and 1023."""
    levels = numpy.asarray(levels)
    lsb = (levels[..., LAST_CODE] - levels[..., FIRST_CODE]) / (LAST_CODE - FIRST_CODE)
    if numpy.any(lsb <= 0):
        raise SimulationError("transfer does not rise from code 128 to 1023")
    zero = levels[..., FIRST_CODE] - FIRST_CODE * lsb
    codes = numpy.arange(levels.shape[-1])
    return (levels - zero[..., None] - codes * lsb[..., None]) / lsb[..., None]


def dnl(levels):
    """DNL in LSB at codes 129 to 1023, against the end-point LSB."""
    levels = numpy.asarray(levels)
    lsb = (levels[..., LAST_CODE] - levels[..., FIRST_CODE]) / (LAST_CODE - FIRST_CODE)
    steps = numpy.diff(levels[..., FIRST_CODE:LAST_CODE + 1], axis=-1)
    return steps / lsb[..., None] - 1.0


def agreement(model_levels, transistor_levels):
    """Code and size of the largest difference between the two INLs, over every code."""
    difference = numpy.abs(inl(model_levels) - inl(transistor_levels))
    code = int(numpy.argmax(difference))
    return code, float(difference[code])


def monte_carlo(model, seeds, resistor_sigma, switch_sigma, offset_sigma, chunk=100):
    """Largest |INL| and |DNL| of every seed, drawing unit, switch and offset mismatch.

    switch_sigma holds one relative sigma a cell. Each seed draws from its own generator, so a seed's
    result does not depend on the others. The switches keep their nominal levels at each code, since
    mismatch moves the nodes by far less than it takes to move an on-resistance.
    """
    cells = len(model.ladder.cells)
    nominal = model.ladder_voltages()
    base = model.switch(model.ladder.switch_levels(nominal))
    results = []
    for start in range(0, len(seeds), chunk):
        batch = seeds[start:start + chunk]
        draws = numpy.array([numpy.random.default_rng(seed).standard_normal(2 * cells + 1) for seed in batch])
        unit = model.unit_resistance * (1.0 + resistor_sigma * draws[:, :cells])
        switches = base[None, :, :] * (1.0 + switch_sigma * draws[:, cells:2 * cells])[:, None, :]
        resistance = unit[:, None, :] + switches
        lout = model.ladder.solve(resistance, model.conducting, model.vref, model.source_resistance)["LOUT"]
        vout = model.follower(lout, offset_sigma * draws[:, -1:])
        worst_inl = numpy.max(numpy.abs(inl(vout)[:, FIRST_CODE:]), axis=-1)
        worst_dnl = numpy.max(numpy.abs(dnl(vout)), axis=-1)
        results.append(numpy.stack([worst_inl, worst_dnl], axis=-1))
    return numpy.concatenate(results)


def integrate_noise(frequency, density, band=NOISE_BAND):
    """RMS of a density over the band, by the trapezoid rule on its square."""
    frequency = numpy.asarray(frequency)
    density = numpy.asarray(density)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if numpy.count_nonzero(inside) < 2 or not numpy.all(numpy.isfinite(density[inside])):
        raise SimulationError("noise density does not cover the band with finite values")
    power = density[inside] ** 2
    span = numpy.diff(frequency[inside])
    return math.sqrt(float(numpy.sum(span * (power[1:] + power[:-1]) / 2)))


def ladder_devices(netlist_text):
    """Cell of each device of the extracted ladder, from the inner net on its ends."""
    devices = {}
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        ends = fields[1:3] if "res_high_po" in model else [fields[1], fields[3]] if "nfet" in model else []
        for end in ends:
            if end.lower().startswith("x") and end.lower().endswith("_mid"):
                devices[fields[0].lower()] = (end[1:-4].lower(), "resistor" if "res_high_po" in model else "switch")
    return devices


MOS_PARTS = ("1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs")


def noise_density(vectors, devices, on_resistance, unit_resistance):
    """Output density with every ladder switch's part replaced by 4kT Ron through its own cell.

    A switch and its resistor are in series, so a noise voltage in either reaches the output through the
    same transfer. The switch's density is its resistor's, scaled by the ratio of their resistances.
    on_resistance maps each conducting cell to its switch's on-resistance. Returns the frequencies, the
    total density, the switches' part, the names of dropped parts outside the ladder, and the density of each
    block of cadrung_core by its instance name, the switches counted in the ladder's.
    """
    if "frequency" not in vectors:
        raise SimulationError("noise result holds no frequency")
    frequency = numpy.asarray(vectors["frequency"])
    switches = numpy.zeros_like(frequency)
    resistors = {}
    dropped = []
    blocks = {}
    for name, values in vectors.items():
        values = numpy.asarray(values)
        parts = name.split(".")
        if name.startswith("onoise.m.xdut.") and parts[-1] in MOS_PARTS:
            path = parts[2:-2]
            if path[:2] == ["xdut", "xladder"] and path[-1] in devices:
                continue
        elif name.startswith("onoise_r.xdut.") and name.endswith(("_thermal", "_1overf")):
            path = parts[1:-2]
            if path[:2] == ["xdut", "xladder"] and len(path) == 3 and path[-1] in devices:
                resistors.setdefault(devices[path[-1]][0], numpy.zeros_like(frequency))
                resistors[devices[path[-1]][0]] += values ** 2
        else:
            continue
        if numpy.all(numpy.isfinite(values)) and numpy.all(values >= 0):
            blocks[path[1]] = blocks.get(path[1], 0.0) + values ** 2
        elif name.endswith(".id") and "nfet" in name:
            dropped.append(name)
        else:
            raise SimulationError(f"noise part {name} is negative or undefined")

    cells = {cell for cell, kind in devices.values() if kind == "resistor"}
    if len(resistors) != len(cells) or not cells:
        raise SimulationError(f"noise result holds {len(resistors)} of the ladder's {len(cells)} resistors")
    for cell, value in on_resistance.items():
        if cell not in resistors:
            raise SimulationError(f"no noise of the resistor of cell {cell}")
        switches += resistors[cell] * value / unit_resistance
    blocks["xladder"] = blocks.get("xladder", 0.0) + switches
    total = sum(blocks.values(), numpy.zeros_like(frequency))
    densities = {block: numpy.sqrt(part) for block, part in blocks.items()}
    return frequency, numpy.sqrt(total), numpy.sqrt(switches), dropped, densities


def unit_fit(environment):
    """Unit resistance and switch on-resistance from the unit sweep."""
    model_runs.run(environment, "unit", {"CURRENT": WORKING_CURRENT})
    levels, ron_out, ron_in, res_out, res_in = model_runs.read_columns(environment.directory / "unit_sweep.txt", 4)
    resistance = numpy.concatenate([res_out, res_in])
    if numpy.ptp(resistance) > 1e-6 * numpy.mean(resistance):
        print(f"model: note, the unit resistor moves by {numpy.ptp(resistance):.3f} Ohm over the sweep")
    switch = Switch(levels, (numpy.asarray(ron_out) + numpy.asarray(ron_in)) / 2)
    return float(numpy.mean(resistance)), switch


def follower_fit(environment):
    model_runs.run(environment, "follower")
    low = model_runs.read_columns(environment.directory / "follower_low.txt", 2)
    high = model_runs.read_columns(environment.directory / "follower_high.txt", 2)
    inputs = numpy.concatenate([low[0], high[0][1:]])
    outputs = numpy.concatenate([low[1], high[1][1:]])
    currents = numpy.concatenate([low[2], high[2][1:]]) * 1e6
    if abs(low[0][-1] - high[0][0]) > 1e-9 or inputs[0] > 1e-9 or inputs[-1] < 1.2:
        raise SimulationError("follower sweeps do not cover 0 to 1.2 V end to end")
    if numpy.min(currents) < 20 or numpy.max(currents) > 150:
        raise SimulationError(f"follower AVDD current {numpy.min(currents):.1f} to {numpy.max(currents):.1f} uA "
                              "lies outside 20 to 150 uA, so the bias has not started")
    return Follower(inputs, outputs), float(numpy.mean(currents))


def mismatch_fit(environment, samples, seed):
    log = model_runs.run(environment, "mismatch", {"CURRENT": WORKING_CURRENT, "SEED": seed}, samples)
    values = {name: numpy.array([model_runs.printed(log, f"{name}_{index}") for index in range(samples)])
              for name in ("ron_ref", "res_ref", "ron_gnd", "res_gnd", "offset")}
    resistance = numpy.concatenate([values["res_ref"], values["res_gnd"]])
    return {
        "resistor": float(numpy.std(resistance, ddof=1) / numpy.mean(resistance)),
        "switch_vref": float(numpy.std(values["ron_ref"], ddof=1) / numpy.mean(values["ron_ref"])),
        "switch_avss": float(numpy.std(values["ron_gnd"], ddof=1) / numpy.mean(values["ron_gnd"])),
        "offset": float(numpy.std(values["offset"], ddof=1)),
        "offset_mean": float(numpy.mean(values["offset"])),
    }


def static_sweep(environment):
    log = model_runs.run(environment, "static")
    if model_runs.printed(log, "missing") != 0:
        raise SimulationError("the static sweep left codes without a level")
    codes, levels, references = model_runs.read_columns(environment.directory / "static_levels.txt", 2)
    if list(codes) != list(range(CODES)):
        raise SimulationError("the static sweep does not hold codes 0 to 1023 in order")
    return numpy.asarray(levels)


def write_fit(path, model, transistors, corner):
    """Write the fitted blocks and the transistors' levels, which read_fit turns back into a model."""
    with open(path, "w") as handle:
        handle.write(f"# cadrung model fit at {corner}, written by cadrung.model from the model bench's runs\n")
        handle.write(f"vref {model.vref:.10e}\n")
        handle.write(f"unit_resistance {model.unit_resistance:.10e}\n")
        for level, resistance in zip(model.switch.levels, model.switch.resistance):
            handle.write(f"switch {level:.10e} {resistance:.10e}\n")
        for vin, vout in zip(model.follower.inputs, model.follower(model.follower.inputs)):
            handle.write(f"follower {vin:.10e} {vout:.10e}\n")
        for code, level in enumerate(transistors):
            handle.write(f"transistor {code} {level:.10e}\n")


def read_fit(path):
    """Model and transistor levels from a file of write_fit."""
    rows = {"vref": [], "unit_resistance": [], "switch": [], "follower": [], "transistor": []}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] not in rows:
                raise SimulationError(f"{path}:{number}: unknown line {line.strip()!r}")
            try:
                rows[fields[0]].append([float(field) for field in fields[1:]])
            except ValueError:
                raise SimulationError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows["vref"]) != 1 or len(rows["unit_resistance"]) != 1:
        raise SimulationError(f"{path} needs one vref and one unit_resistance line")
    codes = [row[0] for row in rows["transistor"]]
    if codes != list(range(CODES)):
        raise SimulationError(f"{path} does not hold the transistors' levels at codes 0 to {CODES - 1} in order")
    switch = Switch(*numpy.array(rows["switch"]).T)
    follower = Follower(*numpy.array(rows["follower"]).T)
    fitted = Model(rows["unit_resistance"][0][0], switch, follower, rows["vref"][0][0])
    return fitted, numpy.array([row[1] for row in rows["transistor"]])


def write_table(path, header, rows, formats):
    with open(path, "w") as handle:
        handle.write("# " + " ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(format(value, spec) for value, spec in zip(row, formats)) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=10000, help="Monte Carlo seeds of the model")
    parser.add_argument("--samples", type=int, default=60, help="mismatch samples of the unit cell and follower")
    parser.add_argument("--spice-seed", type=int, default=11, help="ngspice seed of the mismatch samples")
    args = parser.parse_args(argv)
    started = time.process_time()

    try:
        environment = model_runs.Environment()
        ladder_text = model_runs.check_netlist(environment.netlist)
        print(f"model: corner {environment.corner}, runs in {environment.directory}")

        # Fit the blocks
        unit_resistance, switch = unit_fit(environment)
        follower, follower_current = follower_fit(environment)
        sigma = mismatch_fit(environment, args.samples, args.spice_seed)
        model = Model(unit_resistance, switch, follower, environment.vref)
        print(f"unit_resistance_ohm = {unit_resistance:.2f}")
        print(f"ron_vref_ohm = {float(switch(environment.vref)):.3f}")
        print(f"ron_avss_ohm = {float(switch(0.0)):.3f}")
        print(f"buffer_offset_mv = {follower.offset * 1e3:.4f}")
        print(f"floor_mv = {float(follower(0.0)) * 1e3:.4f}")
        print(f"follower_iavdd_ua = {follower_current:.2f}")
        print(f"sigma_resistor_pct = {sigma['resistor'] * 100:.4f}")
        print(f"sigma_switch_vref_pct = {sigma['switch_vref'] * 100:.4f}")
        print(f"sigma_switch_avss_pct = {sigma['switch_avss'] * 100:.4f}")
        print(f"sigma_offset_mv = {sigma['offset'] * 1e3:.4f}")
        print("model: unit_resistance_ohm and ron_* from the unit run, buffer_offset_mv, floor_mv and the "
              "follower error from the follower run, sigma_* from the mismatch run")

        # Compare with the transistors
        transistors = static_sweep(environment)
        voltages = model.ladder_voltages()
        predicted = model.follower(voltages["LOUT"])
        inl_transistor = inl(transistors)
        inl_model = inl(predicted)
        worst, largest = agreement(predicted, transistors)
        write_table(environment.directory / "inl_compare.txt",
                    ["code", "vout_transistor_v", "inl_transistor_lsb", "inl_model_lsb"],
                    zip(range(CODES), transistors, inl_transistor, inl_model), ["d", ".10e", ".6f", ".6f"])
        print(f"inl_transistor_lsb = {numpy.max(numpy.abs(inl_transistor[FIRST_CODE:])):.5f}")
        print(f"inl_model_lsb = {numpy.max(numpy.abs(inl_model[FIRST_CODE:])):.5f}")
        write_fit(environment.directory / "model_fit.txt", model, transistors, environment.corner)
        print(f"agreement_code = {worst}")
        print(f"agreement_lsb = {largest:.5f}")

        # Draw the mismatch over the seeds
        switch_sigma = numpy.array([
            sigma["switch_vref"] if end == "VREF" else sigma["switch_avss"] if end == "AVSS"
            else max(sigma["switch_vref"], sigma["switch_avss"]) for end in model.ladder.switch_end])
        seeds = numpy.arange(1, args.seeds + 1)
        results = monte_carlo(model, seeds, sigma["resistor"], switch_sigma, sigma["offset"])
        write_table(environment.directory / "mc_inl.txt", ["seed", "inl_max_lsb", "dnl_max_lsb"],
                    zip(seeds, results[:, 0], results[:, 1]), ["d", ".6f", ".6f"])
        print(f"mc_seeds = {len(seeds)}")
        print(f"mc_inl_worst_lsb = {numpy.max(results[:, 0]):.5f}")
        print(f"mc_dnl_worst_lsb = {numpy.max(results[:, 1]):.5f}")
        print(f"inl_yield_pct = {numpy.mean(results[:, 0] <= 1.0) * 100:.3f}")
        print(f"inl_yield_half_pct = {numpy.mean(results[:, 0] <= 0.5) * 100:.3f}")

        # Estimate the noise at midscale
        model_runs.run(environment, "noise")
        vectors = model_runs.read_raw(environment.directory / "noise_density.raw")
        midscale = {node: value[512] for node, value in voltages.items()}
        levels = model.ladder.switch_levels(midscale)
        on = model.conducting[512]
        on_resistance = {cell.lower(): float(switch(level))
                         for cell, level, active in zip(model.ladder.cells, levels, on) if active}
        frequency, density, switches, dropped, blocks = noise_density(
            vectors, ladder_devices(ladder_text), on_resistance, unit_resistance)
        write_table(environment.directory / "noise_density.txt", ["frequency_hz", "density_v_per_rthz"],
                    zip(frequency, density), [".6e", ".6e"])
        print(f"noise_uv = {integrate_noise(frequency, density) * 1e6:.3f}")
        print(f"noise_1k_nv = {float(numpy.interp(1e3, frequency, density)) * 1e9:.2f}")
        print(f"noise_switches_uv = {integrate_noise(frequency, switches) * 1e6:.3f}")
        by_block = sorted(((integrate_noise(frequency, part) * 1e6, block) for block, part in blocks.items()),
                          reverse=True)
        write_table(environment.directory / "noise_blocks.txt", ["block", "noise_uv"],
                    [(block, value) for value, block in by_block], ["s", ".3f"])
        print("model: noise by block of cadrung_core, 10 Hz to 1 MHz: "
              + ", ".join(f"{block} {value:.1f} uV" for value, block in by_block if value >= 0.05))
        print("model: the kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so every ladder switch's "
              ".noise part is replaced by 4kT Ron through its own cell's transfer to VOUT")
        print("model: noise is an estimate from .noise at code 512, since ngspice's devices make no noise "
              "in transient")
        if dropped:
            (environment.directory / "noise_dropped.txt").write_text("".join(f"{name}\n" for name in dropped))
            print(f"model: note, the channel noise of {len(dropped)} fully-on NFETs outside the ladder (drivers, "
                  "shifters and enables) reads negative or undefined and is left out, see noise_dropped.txt")
    except (SimulationError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"model: {time.process_time() - started:.1f} s of CPU in Python, beside ngspice's own")
    return 0


if __name__ == "__main__":
    sys.exit(main())
