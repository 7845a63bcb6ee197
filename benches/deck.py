"""Pieces of the decks that the command benches share."""

import os
import re
import resource
import subprocess
import sys

ROOT = os.getcwd()
LOGIC_SO = os.path.join(ROOT, "build", "logic", "dll_logic_cosim.so")


class Corner:
    """The corner a bench runs at, from the sign-off's environment."""

    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.dir = os.environ["SIGNOFF_DIR"]
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            sys.exit(f"{sys.argv[0]}: {missing} is not set: run through signoff (signoff sim)")

    def includes(self):
        return (f".include {self.header}\n"
                f".include {self.netlist}\n"
                f".include {ROOT}/spice/dll_core.spice\n")


# The schematic instance of each tail of a delay cell
LINE_TAILS = {"i1": "xm6", "i2": "xm5"}


def subckt_lines(netlist, name):
    """The element lines of subcircuit `name` in a netlist file, continuations joined."""
    lines, inside = [], False
    with open(netlist) as f:
        for raw in f:
            line = raw.strip()
            low = line.lower()
            if low.startswith(".subckt ") and low.split()[1] == name:
                inside = True
            elif inside and low.startswith(".ends"):
                return lines
            elif inside and line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif inside and line and not line.startswith("*"):
                lines.append(line)
    raise ValueError(f"{netlist}: no complete .subckt {name}")


def line_parts(netlist):
    """{device path: (cell, schematic part)} for a flat, extracted dll_line, read from each
    device's terminals: a cell's tail nodes xc<k>_s1, xc<k>_s2 mark its pairs and tails, its
    outputs t<k>_p, t<k>_n its loads. The schematic's line, whose paths name their cells, gives {}."""
    lines = subckt_lines(netlist, "dll_line")
    if any(re.fullmatch(r"xc\d+", line.split()[0].lower()) for line in lines):
        return {}
    parts = {}
    for line in lines:
        terms = line.lower().split()
        if len(terms) < 6 or not terms[0].startswith("x"):
            continue
        name, drain, gate, source, model = terms[0], terms[1], terms[2], terms[3], terms[5]
        tails = [n for n in (drain, source) if re.fullmatch(r"xc\d+_s[12]", n)]
        outputs = [n for n in (drain, source) if re.fullmatch(r"t\d+_[pn]", n)]
        if tails:
            k, node = int(tails[0][2:].split("_")[0]), tails[0][-2:]
            if model == "sky130_fd_pr__nfet_01v8_lvt":
                part = "xm1" if node == "s2" else "xm3"
            elif model == "sky130_fd_pr__nfet_01v8":
                part = "xm5" if node == "s2" else "xm6"
            else:
                continue
        elif outputs and model == "sky130_fd_pr__pfet_01v8_lvt":
            k, part = int(outputs[0][1:].split("_")[0]), ("xm7" if gate == "vbp" else "xm8")
        else:
            continue
        parts[f"xcore.xline.{name}"] = (k, part)
    return parts


def line_tail(netlist, which, cell=8):
    """The probe of cell `cell`'s I1 or I2 tail nfet in dll_line as simulated: the schematic's
    xc<cell>.xm6 (xm5), or the one device `line_parts` names so in the flat extracted line. The
    extraction may name either end the drain: read the current's abs."""
    device = LINE_TAILS[which]
    parts = line_parts(netlist)
    if not parts:
        return f"@m.xcore.xline.xc{cell}.{device}.msky130_fd_pr__nfet_01v8[id]"
    found = [path for path, part in parts.items() if part == (cell, device)]
    if len(found) != 1:
        raise ValueError(f"{netlist}: {len(found)} nfets for cell {cell}'s {device}, not one")
    return f"@m.{found[0]}.msky130_fd_pr__nfet_01v8[id]"


# The logic's vectors (rtl/dll_logic_cosim.sv), most significant bit first, as d_cosim lists
# them: din = {reg_we, reg_wdata[7:0], reg_addr[1:0], alive, lead, lag, late, early, rst_n,
# clk_div}, dout = {reg_rdata[7:0], cal_fail, locked, clr, pd_en, centre, sel[3:0], inv}.
LOGIC_IN = (["reg_we"] + [f"reg_wd{i}" for i in range(7, -1, -1)] + ["reg_a1", "reg_a0",
            "alive", "lead", "lag", "late", "early", "rst_n", "clk_div"])
LOGIC_OUT = ([f"rd{i}" for i in range(7, -1, -1)] +
             ["cal_fail", "locked", "clr", "pd_en", "centre", "sel3", "sel2", "sel1", "sel0", "inv"])


def logic(vdd, delay="10p"):
    """The logic in d_cosim between an adc_bridge (threshold vdd/2) and a dac_bridge (0/vdd).

    Every delay is set: the bridges' and d_cosim's 1 ns defaults are an eighth of the
    divided clock's period at 1 GHz.
    """
    din = " ".join(f"d_{n}" for n in LOGIC_IN)
    dout = " ".join(f"d_{n}" for n in LOGIC_OUT)
    return f"""* the logic (rtl/), through d_cosim
a_logic_in [{" ".join(LOGIC_IN)}] [{din}] adc_half
.model adc_half adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay={delay} fall_delay={delay})
a_logic [{din}] [{dout}] dll_logic
.model dll_logic d_cosim(simulation="{LOGIC_SO}" delay={delay})
a_logic_out [{dout}] [{" ".join(LOGIC_OUT)}] dac_rail
.model dac_rail dac_bridge(out_low=0 out_high={vdd:.4f} out_undef={vdd / 2:.4f} t_rise=20p t_fall=20p)
"""


def core():
    """dll_core with the logic's nets, and the int_clk port's 50 fF load."""
    return ("xcore ext_clk int_clk inv sel0 sel1 sel2 sel3 centre pd_en clr\n"
            "+ early late lag lead alive clk_div vdd 0 dll_core\n"
            "cport int_clk 0 50f\n")


# Two kit inverters between a bench's clock source and a core input (L11): the source drives a
# small inverter, which drives one sized for the ext_clk net (receiver, PD, window, divider and
# 15 fF of wire). Junction areas as on every device.
DRIVER = """.subckt bench_driver in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_driver
"""


def driven(name, source):
    """Node `name` driven from node `source` through the two inverters (the same polarity)."""
    return f"xdrv_{name} {source} {name} vdd 0 bench_driver\n"


def clock(name, vdd, period, delay=0.0, edge=50e-12):
    """A CMOS clock with 50 ps edges and a 50 % duty cycle, first rising edge at `delay`."""
    high = period / 2 - edge
    return f"v{name} {name} 0 pulse(0 {vdd:.4f} {delay:.6g} {edge:.3g} {edge:.3g} {high:.6g} {period:.6g})\n"


def level(name, vdd, value):
    """A static logic level on a node: 0 or 1."""
    return f"v{name} {name} 0 {vdd if value else 0:.4f}\n"


def build_logic():
    """Make sure the logic's shared object is built from rtl/ (make logic-cosim)."""
    result = subprocess.run(["make", "-s", "-f", "logic.mk", "logic-cosim"], cwd=ROOT,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not os.path.exists(LOGIC_SO):
        sys.stdout.write(result.stdout)
        sys.exit("the logic's d_cosim object did not build")


def run(corner, name, text, timeout_s=None):
    """Write DIR/name.sp, run ngspice on it in DIR; return (log text, CPU seconds).

    A run that ngspice ends with an error, or that leaves no 'done' mark, stops the bench with
    a non-zero exit: a simulation that fails is never a figure.
    """
    path = os.path.join(corner.dir, name + ".sp")
    with open(path, "w") as deck:
        deck.write(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(os.path.join(corner.dir, name + ".log"), "w") as log:
        result = subprocess.run(["ngspice", "-b", path], cwd=corner.dir, stdout=log,
                                stderr=subprocess.STDOUT, timeout=timeout_s)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    with open(os.path.join(corner.dir, name + ".log")) as log:
        out = log.read()
    errors = [line for line in out.splitlines() if line.startswith("Error")]
    why = stepping_retry("\n".join(errors), out)
    if why and OPTIONS in text:
        print(f"# {name}: the operating point {why} in dynamic gmin stepping; the deck runs "
              "again with true gmin stepping")
        out, again = run(corner, name + "_stepped", text.replace(OPTIONS, STEPPED_OPTIONS), timeout_s)
        return out, cpu + again
    if result.returncode != 0 or "bench_done" not in out or errors:
        sys.stdout.write("\n".join("# " + line for line in out.splitlines()[-30:]) + "\n")
        sys.exit(f"ngspice failed on {name}.sp (exit {result.returncode})")
    return out, cpu


# Options of every deck: trapezoidal integration (tools notes); noopiter starts the operating
# point with gmin stepping, because a plain Newton step from zero overflows the kit's poly
# resistor body expression (ngspice prints "Error: ... out of range for ^" in the bias's
# resistor and retries), and any ngspice error voids a run here.
OPTIONS = ".options method=trap noopiter\n"

# Dynamic gmin stepping can overflow the same expression at some corners (sign at tt and the
# model's taps deck at ff in CI run 628669c). run() then repeats the deck once with true gmin
# stepping, which falls back on source stepping; the voided run gives no figure.
STEPPED_OPTIONS = ".options method=trap noopiter gminsteps=20\n"
OVERFLOW = "out of range for ^"
# Dynamic gmin stepping has also ended on a false operating point from which the transient
# cannot take its first step (the pump's common-mode sense node at -1e15 V in the supply bench
# at tt, doc/notes/cp-false-operating-point.md); true gmin stepping finds the right one.
FALSE_START = "Timestep too small; initial timepoint"


def stepping_retry(errors, log):
    """Why a run is to be repeated with true gmin stepping, from its error lines and its whole
    log; None where neither an overflow nor a false start voided it."""
    if OVERFLOW in errors:
        return "overflowed the kit's resistor expression"
    if FALSE_START in log:
        return "left the transient no first step"
    return None

# A lock run, read to within its +-80 ps limit, takes the charge tolerance 10 times the default
# (1e-13 C): half the timepoints of the closed loop, and int_clk's edges within 4.7 ps of the
# default tolerance's over the first 60 ns of loop400 at tt (doc/notes/sim-budget.md).
# Jitter and offset benches keep the default.
LOCK_OPTIONS = ".options method=trap noopiter chgtol=1e-13\n"

# The last lines of every .control block: the mark that run() looks for.
DONE = "echo bench_done\n"


def control(body, options=OPTIONS):
    """The deck's end: `options`, then a .control block of `body` that ends with DONE."""
    return (options + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + body + DONE + ".endc\n.end\n")


def transient(saved, stop, step, data):
    """The deck's end: save `saved`, one transient to `stop` at steps of `step` at most, and
    wrdata of the saved nodes into `data`."""
    nodes = " ".join(f"v({n})" for n in saved)
    return (f".save {nodes}\n"
            + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + f"tran 2p {stop:.6g} 0 {step:.6g}\n"
            + f"wrdata {data} {nodes}\n"
            + DONE + ".endc\n.end\n")


def without_subckts(text, names):
    """A netlist's text with the .subckt ... .ends blocks of the given names left out."""
    names = {n.lower() for n in names}
    kept, skipping, found = [], False, set()
    for line in text.splitlines(keepends=True):
        words = line.split()
        head = words[0].lower() if words else ""
        if not skipping and head == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
            found.add(words[1].lower())
            continue
        if skipping:
            if head == ".ends":
                skipping = False
            continue
        kept.append(line)
    if skipping or found != names:
        raise ValueError(f"subcircuits not found whole in the netlist: {', '.join(sorted(names - found)) or 'an .ends'}")
    return "".join(kept)


def printed_core_nodes(out):
    """The core's node voltages from ngspice's `print all` in `out`: {name: V}."""
    return {name: float(value) for name, value in
            re.findall(r"^(xcore\.[\w.]+) = ([-+0-9.eE]+)$", out, flags=re.M)}


def nodeset(values, names):
    """A .nodeset card of the nodes `names` at their `values`."""
    return ".nodeset\n" + "".join(f"+ v({n})={values[n]:.6g}\n" for n in names)


def held_about_vcm(source):
    """vcp_p and vcp_n held at vcm +- source / 2 through a buffered copy of vcm. The pump's
    common-mode loop cannot act on held outputs, so its current must land in an ideal source
    and not in the bias's vcm, which it would pull from 0.80 to 1.02 V at tt."""
    return ("ehold_c hold_c 0 xcore.vcm 0 1\n"
            f"vhold_p xcore.vcp_p hold_c {source}\n"
            f"vhold_n hold_c xcore.vcp_n {source}\n")
