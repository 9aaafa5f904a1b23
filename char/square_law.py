"""Square-law k' and Vt of an nfet and a pfet, fitted to DC sweeps of the kit's models."""

import os

import numpy

from char.ngspice import Session


class FitError(Exception):
    pass


def line_fit(points, vds, width, length):
    """k' and Vt of a straight line through (gate voltage, current) points."""
    gates, currents = zip(*points)
    slope, intercept = numpy.polyfit(gates, currents, 1)
    k = slope / (width / length * vds)
    if k <= 0:
        raise FitError(f"the fitted k' is {k:g}, not positive")
    vt = -(intercept / (k * width / length) + vds * vds / 2) / vds
    return k, vt


def fit_square_law(gate_voltages, currents, vds, width, length):
    """k' (A/V2) and Vt (V) of Id = k' W/L ((Vgs - Vt) Vds - Vds2/2), by least squares.

    Only linear-region points, with an overdrive Vgs - Vt of at least Vds, are
    fitted. The first fit takes every point, and each later fit drops the
    points that the previous Vt puts in saturation, until every point left is
    linear under its own fit.
    """
    if len(gate_voltages) < 2:
        raise FitError("a fit needs two points at least")
    points = list(zip(gate_voltages, currents))
    while True:
        k, vt = line_fit(points, vds, width, length)
        linear = [(gate, current) for gate, current in points if gate - vt >= vds]
        if len(linear) == len(points):
            return k, vt
        if len(linear) < 2:
            raise FitError(f"linear-region points at Vt = {vt:.3f} V: {len(linear)} of {len(gate_voltages)}, "
                             f"and a fit needs two at least")
        points = linear


FIT_DECK = """* square-law fit at {corner}
{models}
.options {options}
.temp {temp:g}
vd d 0 {half:g}
vg g 0 0
xn d g 0 0 sky130_fd_pr__nfet_01v8 w={wn:g} l={length:g}
vsd s 0 {vdd:g}
vpd pd 0 {half:g}
vpg pg 0 {vdd:g}
xp pd pg s s sky130_fd_pr__pfet_01v8_hvt w={wp:g} l={length:g}
.end
"""


def fit_devices(corner, models, options, folder, wn, wp, length):
    """k'n, Vtn, k'p and Vtp (A/V2 and V) of an nfet and a pfet of the given sizes, fitted at VDS = VDD/2."""
    half = corner.vdd / 2
    path = os.path.join(folder, f"fit_{corner.name}.sp")
    with open(path, "w") as handle:
        handle.write(FIT_DECK.format(corner=corner.name, models="\n".join(models), options=options,
                                     temp=corner.temp, half=half, vdd=corner.vdd, wn=wn, wp=wp, length=length))
    session = Session(folder, os.path.join(folder, f"fit_{corner.name}.log"))
    try:
        session.batch([f"source {os.path.basename(path)}"], [], f"{corner.name} fit source")
        gates = list(numpy.linspace(0.7 * corner.vdd, corner.vdd, 7))
        n_currents, p_currents = [], []
        for gate in gates:
            values = session.batch([f"alter vg dc={gate:g}", f"alter vpg dc={corner.vdd - gate:g}", "op",
                                    "let idn = -i(vd)", "let idp = -i(vpd)",
                                    "echo value idn = $&idn", "echo value idp = $&idp"],
                                   ["idn", "idp"], f"{corner.name} fit at {gate:g} V")
            n_currents.append(values["idn"])
            p_currents.append(-values["idp"])
    finally:
        session.close()
    kn, vtn = fit_square_law(gates, n_currents, half, wn, length)
    kp, vtp = fit_square_law(gates, p_currents, half, wp, length)
    return kn, vtn, kp, vtp
