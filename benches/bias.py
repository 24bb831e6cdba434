"""Bias testbench: start-up on a supply ramp, output currents into diode loads, power."""

import ngspice

OUTPUTS = ("ib_dco", "ib_dtc", "ib_ref", "ib_out")
NOMINAL_UA = 50.0
RAMP_S = 1e-6
SETTLE_S = 2e-6
WINDOW_S = 0.2e-6


def deck(corner):
    stop = RAMP_S + SETTLE_S
    lines = ["* velspur_bias start-up and currents", corner.includes(), ngspice.TRANSIENT_OPTIONS, ""]

    lines += ["* supply ramp",
              f"vsupply vdd 0 pwl(0 0 {RAMP_S:g} {{vdd}})",
              "xbias " + " ".join(f"{name}_pin" for name in OUTPUTS) + " vdd 0 velspur_bias", ""]

    lines.append("* diode loads like the blocks'")
    for name in OUTPUTS:
        lines += [f"vsense_{name} {name}_pin {name}_load 0",
                  f"xload_{name} {name}_load {name}_load 0 0 sky130_fd_pr__nfet_01v8 "
                  "w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
                  f"cw_{name} {name}_pin 0 50f"]
    lines.append("")

    start = stop - WINDOW_S
    lines += [f".tran 1n {stop:g} uic"]
    for name in OUTPUTS:
        lines.append(f".meas tran {name} avg i(vsense_{name}) from={start:g} to={stop:g}")
    lines += [f".meas tran supply avg i(vsupply) from={start:g} to={stop:g}", ".end"]
    return "\n".join(lines)


def summary(values, vdd):
    """Figures from the measured output and supply currents (amperes, supply current negative)."""
    result = {f"{name}_ua": values[name] * 1e6 for name in OUTPUTS}
    result["start_failures"] = sum(1 for name in OUTPUTS if result[f"{name}_ua"] < NOMINAL_UA / 2)
    if values["supply"] >= 0:
        raise ngspice.BenchError("the supply delivers no current")
    result["power_mw"] = -values["supply"] * vdd * 1e3
    return result


def figures():
    corner = ngspice.Corner()
    log = ngspice.run(deck(corner), "bias", corner.folder)
    return summary(ngspice.measures(log, *OUTPUTS, "supply"), corner.vdd)


if __name__ == "__main__":
    ngspice.main(figures)
