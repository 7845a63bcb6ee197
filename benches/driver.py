"""ext_clk's driver: a pulse source through two kit inverters (architecture section 6, L11)."""


def inverter_pair(source, out, vdd_node="vdd"):
    """Two inverters of kit devices from `source` to `out`, the second four times the first."""
    lines = []
    for name, a, y, wn in (("xdrv1", source, "drv_mid", 1.0), ("xdrv2", "drv_mid", out, 4.0)):
        wp = 2 * wn
        lines.append(f"{name}n {y} {a} 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l=0.15 "
                     f"ad={0.29 * wn:.4g} as={0.29 * wn:.4g} pd={2 * (wn + 0.29):.4g} ps={2 * (wn + 0.29):.4g}\n")
        lines.append(f"{name}p {y} {a} {vdd_node} {vdd_node} sky130_fd_pr__pfet_01v8 w={wp:g} l=0.15 "
                     f"ad={0.29 * wp:.4g} as={0.29 * wp:.4g} pd={2 * (wp + 0.29):.4g} ps={2 * (wp + 0.29):.4g}\n")
    return "".join(lines)
