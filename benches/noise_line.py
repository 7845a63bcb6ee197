"""The line's random jitter at 400 MHz: kicks for the ISF, .noise for the sources."""

import json
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import deck                                  # noqa: E402
import measure                               # noqa: E402
from measure import figure, note             # noqa: E402
from model import noise                      # noqa: E402

F_NOISE = 400e6
BAND = (10e3, 200e6)

# Cell 3 stands for all 16: it is driven by a line cell and loaded by one, and the cells are
# identical. Its output pair is kicked and read on the selected tap.
CELL = 3
# A kick of 1 fC moved the tap's edge by up to 22 ps at tt, a tenth of the transition: half
# that keeps the response linear and well above the edge reader's resolution
CHARGE = 0.5e-15
KICK_RISE = 1e-12
KICK_FLAT = 4e-12
KICKS_NEAR = 16
KICKS_FAR = 4
# h reaches 400 ps ahead of the cell's crossing: a kick on the settled output is still decaying
# when the transition starts
NEAR = (-500e-12, 200e-12)
WARM_CYCLES = 3
# Four kicked cycles, then a clean one that tracks the line's slow drift
GROUP = 4
STEPS = 100

# Bias points of the noise deck: the kicked cell's input difference (V), from the switched
# state of the .nodeset towards balance. Exact balance is left out, because it is a metastable
# point of the cross-coupled pair (0.05 V already needed source stepping at tt).
VIN = [0.4, 0.2, 0.1, 0.05, 0.01]
# Flicker is read at the lowest frequency; the thermal part of the shared sources at each,
# since the bias rails roll it off inside the band
FREQUENCIES = np.array([1e5, 1e6, 1e7, 1e8])
F_FLICKER, F_WHITE = FREQUENCIES[0], FREQUENCIES[1]

# The kicked run and the noise deck start from the pre-run's operating point (a .nodeset). The
# kicked run converges from it by plain Newton; the noise deck's forced input still takes gmin
# stepping at each bias point, and takes true gmin stepping because the dynamic kind overflowed a
# kit resistor's expression at ff. It names the sparse solver, because KLU breaks .noise.
NEWTON_OPTIONS = ".options method=trap\n"
NOISE_OPTIONS = ".options method=trap gminsteps=20 sparse\n"

GROUPS = {"input pair": ("xm1", "xm2"), "cross-coupled pair": ("xm3", "xm4"),
          "tails": ("xm5", "xm6"), "loads": ("xm7", "xm8", "xm9", "xm10")}
THERMAL_KINDS = {"id", "rd", "rs", "rg", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb"}


def tap(k, side):
    return f"xcore.t{k}_{side}"


def driver(c, period, inv):
    """ext_clk through 50 ohm with 100 ps edges. With the inversion on, the source starts high,
    so that the line starts in the state of the .nodeset (taken with no inversion and ext_clk
    low)."""
    high = period / 2 - 100e-12
    first, second = (c.vdd, 0.0) if inv else (0.0, c.vdd)
    return (f"vext ext_src 0 pulse({first:.4f} {second:.4f} 1n 100p 100p {high:.6g} {period:.6g})\n"
            "rext ext_src ext_clk 50\n")


def held(c, k, inv, vd):
    """The logic's outputs at the lock point's taps and inversion, PD off, vd held."""
    values = {f"sel{i}": ((k - 1) >> i) & 1 for i in range(4)}
    values.update(inv=inv, centre=0, pd_en=0, clr=0)
    return ("".join(deck.level(n, c.vdd, v) for n, v in values.items())
            + deck.held_about_vcm(f"{vd / 2:.5f}"))


def control(body, options=NEWTON_OPTIONS):
    return deck.control(body, options)


# ---------------------------------------------------------------------------------------------
# Impulse sensitivity

def transient_deck(c, name, title, point, initial, stop, kicks=(), options=NEWTON_OPTIONS):
    k, inv, vd = point
    T = 1 / F_NOISE
    saved = ["ext_clk", tap(CELL - 1, "p"), tap(CELL - 1, "n"), tap(CELL, "p"), tap(CELL, "n"),
             tap(k, "p"), tap(k, "n")]
    text = (f"model bench, {title}\n" + c.includes() + f"vdd vdd 0 {c.vdd:.4f}\n"
            + driver(c, T, inv) + deck.core() + held(c, k, inv, vd) + initial)
    if len(kicks):
        current = CHARGE / (KICK_FLAT + KICK_RISE)
        points = ["0 0"]
        for t in kicks:
            points += [f"{t:.6g} 0", f"{t + KICK_RISE:.6g} {current:.4g}",
                       f"{t + KICK_RISE + KICK_FLAT:.6g} {current:.4g}",
                       f"{t + 2 * KICK_RISE + KICK_FLAT:.6g} 0"]
        text += f"ikick {tap(CELL, 'n')} {tap(CELL, 'p')} pwl(" + " ".join(points) + ")\n"
    return text + control(("" if len(kicks) else "op\nprint all\n")
                          + f"tran 2p {stop:.6g} 0 {T / STEPS:.6g}\n"
                          f"wrdata {name}.txt " + " ".join(f"v({n})" for n in saved) + "\n", options)


def crossings(w, k, c):
    """ext_clk's rising edges and the rising differential edges of the kicked cell's output and
    of tap k."""
    t, hyst = w.time, 0.2 * c.vdd
    ext = measure.edges(t, w["ext_clk"], c.vdd / 2, "rise", hysteresis=hyst)
    cell = measure.edges(t, w[tap(CELL, "p")] - w[tap(CELL, "n")], 0.0, "rise", hysteresis=0.08)
    out = measure.edges(t, w[tap(k, "p")] - w[tap(k, "n")], 0.0, "rise", hysteresis=0.08)
    return ext, cell, out


def kick_times(cell_edge, lag, first_cycle, count_near=KICKS_NEAR, count_far=KICKS_FAR):
    """Kick times, one a cycle in groups of GROUP with a clean cycle after each group.

    Each offset from the cell's crossing lies in (lag - T, lag], where lag is the tap's edge
    after the cell's, so the kick falls between the tap's previous edge and the one it moves.
    Most kicks sit near the crossing, where h is large; a few cover the rest of the cycle.
    """
    T = 1 / F_NOISE
    near = np.linspace(*NEAR, count_near)
    far = np.linspace(NEAR[1], NEAR[0] + T, count_far + 2)[1:-1]
    offsets = (np.concatenate([near, far]) - (lag - T)) % T + (lag - T)
    offsets = np.clip(offsets, lag - T + 20e-12, lag - 20e-12)
    times, cycle = [], first_cycle
    for i, offset in enumerate(offsets):
        times.append(cell_edge + cycle * T + offset)
        cycle += 1
        if (i + 1) % GROUP == 0:
            cycle += 1
    return np.array(times), cycle + 2


def impulse_sensitivity(c, point, initial, lag_estimate):
    """The ISF of the cell's output pair, the cell's input difference at each kick, the tap's
    lag behind the cell, the pre-run's operating point as a .nodeset, and the CPU seconds."""
    k = point[0]
    T = 1 / F_NOISE
    warm = 1e-9 + (WARM_CYCLES + 1.5) * T
    # the pre-run's operating point, at the lock point's codes and vd, starts the other decks
    out, cpu_pre = deck.run(c, "isf_pre", transient_deck(c, "isf_pre", "isf_pre: the line at lock, no kicks",
                                                         point, initial, warm, options=deck.OPTIONS))
    values = deck.printed_core_nodes(out)
    initial = deck.nodeset(values, list(values))
    w = measure.read_wrdata(os.path.join(c.dir, "isf_pre.txt"))
    _, cell, out = crossings(w, k, c)

    # the last of the cell's edges whose own edge at tap k, the model's lag later, is in the run;
    # with ten taps or more the lag passes a period, so the next tap edge is not that one
    for cell_edge in cell[::-1]:
        near = out[np.abs(out - cell_edge - lag_estimate) < T / 4]
        if near.size:
            break
    else:
        raise noise.NoiseError(f"tap {k} shows no edge {lag_estimate * 1e12:.0f} ps after any of "
                               f"cell {CELL}'s")
    lag = near[0] - cell_edge
    kicks, cycles = kick_times(cell_edge, lag, 1)
    stop = cell_edge + cycles * T + lag
    _, cpu = deck.run(c, "isf", transient_deck(c, "isf", "isf: the line at lock, charge kicks on one cell",
                                               point, initial, stop, kicks))
    w = measure.read_wrdata(os.path.join(c.dir, "isf.txt"))
    _, _, out = crossings(w, k, c)
    out = out[out > cell_edge]
    shifts, _ = noise.kick_shifts(kicks, out, T)
    vin = np.interp(kicks, w.time, w[tap(CELL - 1, "p")] - w[tap(CELL - 1, "n")])
    return noise.isf(kicks, shifts, CHARGE, T, cell_edge), vin, lag, initial, cpu + cpu_pre


# ---------------------------------------------------------------------------------------------
# Device noise across the cell's outputs

def noise_deck(c, point, initial):
    k, inv, vd = point
    forced = (f"v({tap(CELL - 1, 'p')})", f"v({tap(CELL - 1, 'n')})")
    held_at = dict(re.findall(r"^\+ (v\([\w.]+\))=([-+0-9.eE]+)$", initial, flags=re.M))
    if not all(n in held_at for n in forced):
        raise noise.NoiseError(f"the .nodeset holds no {forced[0]} and {forced[1]}")
    high, low = float(held_at[forced[0]]), float(held_at[forced[1]])
    middle, sign = (high + low) / 2, (1.0 if high > low else -1.0)
    body = ""
    for i, vin in enumerate(VIN):
        body += (f"alter vforce_p dc = {middle + sign * vin / 2:.4f}\n"
                 f"alter vforce_n dc = {middle - sign * vin / 2:.4f}\n"
                 # the summary argument 1 keeps every device's contribution in the plot
                 f"noise v({tap(CELL, 'p')}, {tap(CELL, 'n')}) itest dec 1 {FREQUENCIES[0]:g} {FREQUENCIES[-1]:g} 1\n"
                 f"setplot noise{2 * i + 1}\n"
                 f"write noise_{i}.raw\n")
    # The source holds the kicked cell's input at a point of its transition, so the cell's
    # own devices sit where they are at that moment of the cycle.
    initial = "".join(line + "\n" for line in initial.splitlines()
                      if not line.startswith(tuple("+ " + n for n in forced)))
    return ("model bench, noise: device noise across one cell's outputs\n"
            + c.includes() + f"vdd vdd 0 {c.vdd:.4f}\n"
            + f"vext ext_src 0 {c.vdd if inv else 0.0:.4f}\nrext ext_src ext_clk 50\n"
            + deck.core() + held(c, k, inv, vd) + initial
            + f"vforce_p {tap(CELL - 1, 'p')} 0 {middle + sign * VIN[0] / 2:.4f}\n"
            + f"vforce_n {tap(CELL - 1, 'n')} 0 {middle - sign * VIN[0] / 2:.4f}\n"
            + f"itest {tap(CELL, 'n')} {tap(CELL, 'p')} dc 0 ac 1\n"
            + control("set filetype=ascii\n" + body, NOISE_OPTIONS))


def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real data: {name: array}."""
    with open(path) as file:
        lines = file.read().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise noise.NoiseError(f"{path}: not an ngspice ASCII raw file") from None
    names = [lines[start + i].split()[1] for i in range(count)]
    numbers = [l.split()[-1] for l in lines[values:] if l.strip()]
    if len(numbers) != count * points:
        raise noise.NoiseError(f"{path}: {len(numbers)} values for {count} vectors of {points} points")
    table = np.array(numbers, dtype=float).reshape(points, count)
    return {name: table[:, i] for i, name in enumerate(names)}


def group_of(device, parts=None):
    """The source group of a noisy element's path (xcore.xline.xc3.xm1 and so on; an extracted
    line's devices are first named by their cell and part from `parts`)."""
    if parts and device in parts:
        k, part = parts[device]
        device = f"xcore.xline.xc{k}.{part}"
    cell = f"xcore.xline.xc{CELL}."
    if device.startswith(cell):
        part = device[len(cell):].split(".")[0]
        for name, members in GROUPS.items():
            if part in members:
                return name
    if device.startswith(f"xcore.xline.xc{CELL + 1}.") or device.startswith("xcore.xmux."):
        return "next stage"
    return "bias and control"


def split_sources(vectors, parts=None):
    """Per group, the thermal and flicker densities at each of FREQUENCIES of the noise current
    across the cell's outputs (A^2/Hz), and each group's flicker exponent between the first two."""
    f = vectors["frequency"]
    if f.size != FREQUENCIES.size or not np.allclose(f, FREQUENCIES, rtol=1e-6):
        raise noise.NoiseError(f"noise at {f} Hz, not at {FREQUENCIES} Hz")
    gain = (vectors["onoise_spectrum"] / vectors["inoise_spectrum"]) ** 2
    white, flicker, exponents = {}, {}, []
    for name, density in vectors.items():
        # transistors: onoise.m.PATH.MODEL.KIND; the kit's resistors: onoise_r.PATH_KIND
        device = re.fullmatch(r"onoise\.\w+\.(.+)\.[^.]+\.(\w+)", name)
        resistor = re.fullmatch(r"onoise_r\.(.+)_(thermal|1overf)", name)
        if device:
            path, kind = device.groups()
        elif resistor:
            path, kind = resistor.groups()
            kind = "id" if kind == "thermal" else kind
        else:
            continue
        group = group_of(path, parts)
        current = density ** 2 / gain
        if kind == "1overf":
            flicker[group] = flicker.get(group, 0.0) + current
        elif kind in THERMAL_KINDS:
            white[group] = white.get(group, 0.0) + current
    if not white:
        raise noise.NoiseError("the noise analysis listed no device contributions")
    exponents = {group: noise.flicker_coefficient(f[0], x[0], f[1], x[1])[1] for group, x in flicker.items()}
    return white, flicker, exponents


def device_noise(c, point, initial):
    _, cpu = deck.run(c, "noise", noise_deck(c, point, initial))
    table, exponents = {}, {}
    zero = np.zeros(FREQUENCIES.size)
    parts = deck.line_parts(c.netlist)
    for i, vin in enumerate(VIN):
        white, flicker, seen = split_sources(read_raw(os.path.join(c.dir, f"noise_{i}.raw")), parts)
        if i == 0:
            exponents = seen
        for group in set(white) | set(flicker):
            table.setdefault(group, []).append((vin, white.get(group, zero), flicker.get(group, zero)))
    sources = []
    for group, rows in sorted(table.items()):
        if len(rows) != len(VIN):
            raise noise.NoiseError(f"{group}: noise at {len(rows)} of {len(VIN)} bias points")
        vin, white, flicker = (np.array(x) for x in zip(*rows))
        sources.append(noise.Source(group, vin, white, flicker, shared=(group == "bias and control")))
    return sources, exponents, cpu


# ---------------------------------------------------------------------------------------------
# The estimate

def line_jitter(c, dll, initial):
    """Print the line's random jitter at 400 MHz and return the CPU seconds it took."""
    point = dll.lock_point(1 / F_NOISE)
    if point is None:
        raise noise.NoiseError(f"{c.name}: no 400 MHz lock point for the jitter estimate")
    k, inv, vd, _, m = point
    beta = dll.beta(k, vd)
    lag = dll.line.delay(k, vd) - dll.line.delay(CELL, vd)
    isf, vin, lag, locked, cpu_isf = impulse_sensitivity(c, (k, inv, vd), initial, lag)
    sources, exponents, cpu_noise = device_noise(c, (k, inv, vd), locked)
    note(f"{c.name}: random jitter is an estimate: the ISF from {isf.phase.size} charge kicks of "
         f"{CHARGE * 1e15:g} fC on cell {CELL}'s outputs in one transient, with the noise of "
         f".noise at {len(VIN)} bias points of the cell (ngspice's transient is noiseless)")
    note(f"{c.name}: 400 MHz lock point {k} taps, inv {inv}, vd {vd * 1e3:+.1f} mV, beta {beta:.4f}, "
         f"m {m}; tap {k} follows cell {CELL} by {lag * 1e12:.0f} ps; "
         f"ISF mean {isf.integral() / isf.period * 1e-3:+.2f} ps/fC, "
         f"peak {np.abs(isf.h).max() * 1e-3:.2f} ps/fC")
    note(f"{c.name}: flicker exponent between {F_FLICKER:g} and {F_WHITE:g} Hz, switched cell: "
         + ", ".join(f"{group} {value:.2f}" for group, value in sorted(exponents.items())))

    f = noise.frequency_grid(*BAND)
    transfer = noise.loop_transfer(f, F_NOISE, beta, m)
    cells = k
    total_line, total_cell, spectra = 0.0, 0.0, {}
    for source in sources:
        white, flicker = source.at(vin)
        scale = noise.line_scale(cells, source.shared)
        if source.shared:
            # read at each frequency: the rails shape both parts inside the band, and f S of
            # the flicker part is held below the lowest point
            points = [noise.slow_density(isf, white[:, j]) for j in range(FREQUENCIES.size)]
            thermal = noise.log_interpolate(f, FREQUENCIES, points)
            points = [noise.slow_density(isf, flicker[:, j] * FREQUENCIES[j]) for j in range(FREQUENCIES.size)]
            one_over_f = noise.log_interpolate(f, FREQUENCIES, points) / f
        else:
            zero = np.zeros(isf.phase.size)
            thermal = noise.delay_density(f, noise.cell_noise(isf, white[:, 1], zero), F_NOISE)
            cell = noise.cell_noise(isf, zero, flicker[:, 0] * FREQUENCIES[0])
            one_over_f = noise.delay_density(f, cell, F_NOISE)
        spectra[source.name] = {"thermal": scale * thermal * transfer,
                                "flicker": scale * one_over_f * transfer}
        in_band = [noise.integrate(f, x * transfer) for x in (thermal, one_over_f)]
        total_cell += sum(in_band)
        total_line += scale * sum(in_band)
        note(f"{c.name}: {source.name}: one cell in band, thermal {np.sqrt(in_band[0]) * 1e15:.0f} fs, "
             f"flicker {np.sqrt(in_band[1]) * 1e15:.0f} fs"
             + (", slow and shared by every cell" if source.shared else ""))

    write_spectra(c, f, spectra, k, beta, m)
    cpu = cpu_isf + cpu_noise
    figure("rj_cell_sigma_ps", np.sqrt(total_cell) * 1e12)
    figure("rj_rms_ps", np.sqrt(total_line) * 1e12)
    figure("rj_cpu_minutes", cpu / 60)
    return cpu


def write_spectra(c, f, spectra, k, beta, m):
    """The line's added phase noise by source, for benches/plot_noise.py."""
    pick = np.unique(np.geomspace(1, f.size, 200).astype(int) - 1)
    data = {"corner": c.name, "f_ref": F_NOISE, "taps": k, "beta": beta, "m": m,
            "frequency": list(f[pick]),
            "sources": {name: {kind: list(noise.phase_noise_dbc(F_NOISE, density[pick] + 1e-60))
                               for kind, density in parts.items()}
                        for name, parts in spectra.items()}}
    with open(os.path.join(c.dir, "noise_spectra.json"), "w") as file:
        json.dump(data, file, indent=1)
