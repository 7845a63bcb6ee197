"""The bias's output current over process, resistor corner and temperature, each alone."""

import concurrent.futures
import os
import re
import subprocess
import sys

KIT = "/opt/pdk/sky130A/libs.tech/combined"
PROCESSES = ["tt", "ss", "ff"]
RESISTORS = {"low": "res_low__cap_low", "nom": "res_typical__cap_typical", "high": "res_high__cap_high"}
PARAMETERS = {"low": ("res_low", "cap_low"), "nom": ("res_nom", "cap_nom"), "high": ("res_high", "cap_high")}
TEMPERATURES = [-40, 27, 125]
VDD = 1.80


def header(process, resistor):
    res, cap = PARAMETERS[resistor]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in [f"parameters_fet_{process}", f"parameters_{res}", f"parameters_{cap}", "models_global",
                 "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors"]:
        lines.append(f".include {KIT}/continuous/{name}.spice")
    lines += [f".include {KIT}/corners/{process}.spice",
              f".include {KIT}/corners/{process}/specialized_cells.spice",
              f".include {KIT}/rescap/{RESISTORS[resistor]}.spice",
              f".include {KIT}/rescap/{RESISTORS[resistor]}__lin.spice"]
    return "\n".join(lines) + "\n"


def deck(process, resistor, netlist):
    ops = "".join(f"option temp={t}\nop\nprint i(vcp) v(vcm) v(xb.st)\n" for t in TEMPERATURES)
    return f"""* bias spread, {process}, res {resistor}
{header(process, resistor)}.include {netlist}
vdd vdd 0 {VDD}
xb ib1 ib2 ib3 ib4 ib5 ib6 ib7 vcm vdd 0 dll_bias
vcp ib5 d5 0
xd5 d5 d5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd3 ib3 ib3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd4 ib4 ib4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd6 ib6 ib6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd7 ib7 ib7 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.nodeset v(xb.ng)=0.55
.options noopiter
.control
set num_threads=1
{ops}echo bench_done
.endc
.end
"""


def read_currents(text, count=len(TEMPERATURES)):
    """The ib_cp currents an ngspice log prints, one for each temperature, in amperes."""
    if "bench_done" not in text:
        raise ValueError("the log has no bench_done mark: ngspice stopped early")
    words = re.findall(r"^i\(vcp\) = (\S+)", text, re.M)
    if len(words) != count:
        raise ValueError(f"the log prints {len(words)} ib_cp currents, not {count}")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise ValueError(f"an ib_cp current is not a number: {words}") from None


def spread(results):
    """Each current's deviation from the tt, nominal-resistor, 27 C one, in %, and the extremes."""
    typical = results[("tt", "nom")][TEMPERATURES.index(27)]
    deviations = {key: [(current / typical - 1) * 100 for current in currents]
                  for key, currents in results.items()}
    every = [value for values in deviations.values() for value in values]
    return typical, deviations, min(every), max(every)


def run(job):
    process, resistor, netlist, folder = job
    path = os.path.join(folder, f"spread_{process}_{resistor}.sp")
    with open(path, "w") as out:
        out.write(deck(process, resistor, netlist))
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        sys.exit(f"ngspice failed on {path} (exit {result.returncode})")
    try:
        return process, resistor, read_currents(result.stdout)
    except ValueError as fault:
        sys.exit(f"{path}: {fault}")


def main():
    netlist = os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else "spice/dll_bias.spice")
    folder = os.path.abspath("build/bias_spread")
    os.makedirs(folder, exist_ok=True)
    jobs = [(p, r, netlist, folder) for p in PROCESSES for r in RESISTORS]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        results = {(p, r): c for p, r, c in pool.map(run, jobs)}

    typical, deviations, lowest, highest = spread(results)
    print(f"{'process':8} {'res':5} " + " ".join(f"{t:>14}" for t in TEMPERATURES))
    for key, currents in results.items():
        cells = [f"{current * 1e6:6.2f} {deviation:+6.1f}%" for current, deviation in zip(currents, deviations[key])]
        print(f"{key[0]:8} {key[1]:5} " + " ".join(cells))
    print(f"typical_ua = {typical * 1e6:.3f}")
    print(f"spread_low_pct = {lowest:.1f}")
    print(f"spread_high_pct = {highest:.1f}")


if __name__ == "__main__":
    main()
