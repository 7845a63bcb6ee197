#!/usr/bin/env python3
"""pullin250fb: fallback mode pulls in at 250 MHz on transistors from centred Vctrl."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import deck                                  # noqa: E402
import inlock                                # noqa: E402
import lockcheck                             # noqa: E402
import measure                               # noqa: E402
from measure import figure, note             # noqa: E402

F_REF = 250e6
T = 1 / F_REF
STEPS = 50
MAX_CYCLES = 400
ERROR_LIMIT = 80e-12


def main():
    c = deck.Corner()
    found = inlock.pre_run(c, T, tag="pullin_pre", rule="fallback", options=inlock.KLU_DEFAULT_OPTIONS)
    # the pre-run's latency and gain belong to the lock point; the run itself starts centred
    run = inlock.Locked(c, "pullin", T, found._replace(vd=0.0), steps=STEPS, max_cycles=MAX_CYCLES,
                         options=inlock.KLU_DEFAULT_OPTIONS)
    settled = run.run_until_settled()
    w = run.waveforms()
    half, hyst = c.vdd / 2, 0.2 * c.vdd
    ext = measure.edges(w.time, w["ext_clk"], half, "rise", hyst)
    out = measure.edges(w.time, w["int_clk"], half, "rise", hyst)
    ext = ext[(ext > run.t_enable) & (ext < w.time[-1] - T / 2)]
    window = run.window * inlock.SETTLE_WINDOWS
    hold = lockcheck.hold(ext[-window:], out, T, ERROR_LIMIT)
    first = measure.phase_error(ext[:1], out, period=T, strict=False)[0]
    figure("locked", int(settled and hold.ok))
    figure("error_ps", hold.mean * 1e12)
    figure("cycles", ext.size)
    figure("m", found.latency)
    figure("vd_mv", (w["xcore.vcp_p"][-1] - w["xcore.vcp_n"][-1]) * 1e3)
    inlock.work_figures(run.close(), run.timepoints, run.iterations)
    note(f"{c.name}: edge error {first * 1e12:+.0f} ps when pd_en rose; the pre-run's lock point "
         f"{found.vd * 1e3:+.1f} mV; over the last {window} cycles one int_clk edge a cycle "
         f"{int(hold.single)}, within +-{ERROR_LIMIT * 1e12:.0f} ps {int(hold.within)}")


if __name__ == "__main__":
    main()
