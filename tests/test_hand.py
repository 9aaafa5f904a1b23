"""Hand calculations of INV_1 at tt against the committed tt Liberty.

Each test computes one figure from the extracted netlist and the kit's model
parameters and requires the characterised figure to agree within TOLERANCE,
which is tight enough to catch a factor of 2 in either.
"""

import math
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from char import liberty  # noqa: E402

NETLIST = os.path.join(ROOT, "build", "extracted", "INV_1.spice")
LIBERTY = os.path.join(ROOT, "lib", "atpex7t__tt_025C_1v80.lib")

# Hand figure over characterised figure may differ from 1 by this much.
TOLERANCE = 0.35

VDD = 1.8
EPSILON_OXIDE = 3.9 * 8.854e-12

# Kit model parameters at tt (models_fet.spice, parameters_fet_tt.spice), SI units.
# The tt oxide ratio sw_func_tox_lv_ratio is 1, so cgso is the card's value.
NFET = {"toxe": 4.148e-9, "cgso": 2.449068e-10, "cgdo": 2.449068e-10}
PFET = {"toxe": 4.23e-9, "cgso": 5.93202e-11, "cgdo": 5.93202e-11}

# pfet_01v8_hvt junction to the n-well, scaled by sw_func_psd_nw_cj = sw_psd_nw_cj / 7.3802e-4.
NWELL_SCALE = 7.408e-4 / 7.3802e-4
PFET_JUNCTION = {"area": (7.433e-4 * NWELL_SCALE, 0.6587, 0.34629),
                 "perimeter": (9.2435e-11 * NWELL_SCALE, 0.7418, 0.26859)}

# The binned vth0 of pfet_01v8_hvt is a fit parameter, not a threshold, so we
# take the threshold that the kit's model gives this 0.77 um by 0.15 um pfet
# at tt with VDS = 0 in an ngspice operating point.
PFET_THRESHOLD = 0.84

# The energy is taken at the fastest input slew into this load, pF.
LOAD = 0.01008


def read_netlist():
    """Devices and wiring capacitors of the extracted INV_1, SI units."""
    if not os.path.exists(NETLIST):
        raise AssertionError(f"{NETLIST} is missing; run `make -j8 all` to extract it")
    devices, capacitors = {}, []
    with open(NETLIST) as handle:
        for line in handle:
            words = line.split()
            if not words or words[0].startswith("*") or words[0].startswith("."):
                continue
            if words[0][0] in "Xx":
                drain, gate, source, bulk, model = words[1:6]
                values = dict(word.split("=", 1) for word in words[6:])
                device = {"drain": drain, "gate": gate, "source": source, "bulk": bulk}
                for name in ("w", "l", "pd", "ps"):
                    device[name] = float(values[name]) * 1e-6
                for name in ("ad", "as"):
                    device[name] = float(values[name]) * 1e-12
                devices[model.rsplit("__", 1)[-1]] = device
            elif words[0][0] in "Cc":
                capacitors.append((words[1], words[2], float(words[3])))
    for model in ("nfet_01v8", "pfet_01v8_hvt"):
        if model not in devices:
            raise AssertionError(f"{NETLIST} holds no {model}")
    return devices, capacitors


def wiring(capacitors, net, others):
    """Total wiring capacitance between `net` and any net of `others`, F."""
    return sum(value for first, second, value in capacitors
               if (first == net and second in others) or (second == net and first in others))


def junction_charge(capacitance, built_in, grading, voltage):
    """Charge taken by a junction of zero-bias `capacitance` from 0 V to `voltage` reverse bias."""
    return capacitance * built_in / (1 - grading) * ((1 + voltage / built_in) ** (1 - grading) - 1)


def read_liberty():
    with open(LIBERTY) as handle:
        library = liberty.read(handle.read(), LIBERTY)
    return library, library.one("cell", "INV_1")


def ratio_message(name, hand, figure):
    return f"{name}: hand {hand:.4g}, characterised {figure:.4g}, ratio {hand / figure:.3f}"


class HandTest(unittest.TestCase):
    def test_input_capacitance(self):
        devices, capacitors = read_netlist()
        _, cell = read_liberty()
        figure = float(cell.one("pin", "A").attributes["capacitance"]) * 1e-12

        # Gate oxide and overlap
        gate = 0.0
        for model, parameters in (("nfet_01v8", NFET), ("pfet_01v8_hvt", PFET)):
            device = devices[model]
            oxide = EPSILON_OXIDE / parameters["toxe"]
            gate += oxide * device["w"] * device["l"]
            gate += (parameters["cgso"] + parameters["cgdo"]) * device["w"]

        # Wiring on A
        wire = wiring(capacitors, "A", {"VGND", "VNB", "VPB", "VPWR", "Y"})

        hand = gate + wire
        message = ratio_message("INV_1 pin A capacitance (F)", hand, figure)
        self.assertLess(abs(hand / figure - 1), TOLERANCE, message)

    def test_fall_energy(self):
        # Assumptions of the charge model:
        # - Energy is VDD times the net charge that VPWR and VPB deliver. VGND and VNB sit at 0 V
        #   and take none, so the nfet and its wiring to them drop out.
        # - At the fastest slew the input ramp ends before Y has fallen far, so the pfet turns off
        #   with its drain near VDD. Its channel is then symmetric and half the inversion charge
        #   Cox W L (VDD - |Vtp|) leaves through the source. Short-circuit current is neglected.
        # - Charge between the pfet's gate and its well, and the fringe and LDD overlap terms
        #   (cf, cgsl), are neglected. Drawn W and L are used.
        # - The pfet source junction sees no change of bias. The drain junction goes from 0 V to
        #   VDD reverse bias with the depletion charge of the reference's junction model (Design
        #   Problem 1, Preliminary Design and Calculations). Its perimeter leaves out the gate
        #   side, which the extracted pd includes.
        # - Wiring capacitors are linear. Leakage over the edge is neglected.
        devices, capacitors = read_netlist()
        library, cell = read_liberty()
        template = library.one("power_lut_template", "energy_template")
        power = cell.one("pin", "Y").one("internal_power").one("fall_power")
        slews, loads, rows = liberty.table(power, template)
        column = [index for index, load in enumerate(loads) if math.isclose(load, LOAD, rel_tol=1e-3)]
        self.assertEqual(len(column), 1, f"load {LOAD} pF is not on the Liberty grid {loads}")
        figure = rows[0][column[0]] * 1e-12
        pfet = devices["pfet_01v8_hvt"]
        supplies = {"VPWR", "VPB"}

        # Charge returned by the rising input
        returned_wiring = wiring(capacitors, "A", supplies) * VDD
        returned_overlap = PFET["cgso"] * pfet["w"] * VDD
        oxide = EPSILON_OXIDE / PFET["toxe"]
        returned_channel = 0.5 * oxide * pfet["w"] * pfet["l"] * (VDD - PFET_THRESHOLD)

        # Charge delivered to the falling output
        if pfet["drain"] == "Y":
            area, perimeter = pfet["ad"], pfet["pd"]
        else:
            area, perimeter = pfet["as"], pfet["ps"]
        capacitance, built_in, grading = PFET_JUNCTION["area"]
        delivered_junction = junction_charge(capacitance * area, built_in, grading, VDD)
        capacitance, built_in, grading = PFET_JUNCTION["perimeter"]
        delivered_junction += junction_charge(capacitance * (perimeter - pfet["w"]), built_in, grading, VDD)
        delivered_wiring = wiring(capacitors, "Y", supplies) * VDD

        hand = VDD * (delivered_junction + delivered_wiring
                      - returned_wiring - returned_overlap - returned_channel)
        message = ratio_message(f"INV_1 fall_power at slew {slews[0]:g} ns, load {LOAD:g} pF (J)", hand, figure)
        self.assertLess(abs(hand / figure - 1), TOLERANCE, message)

        # Far from a load CV squared taken off a falling edge
        load_energy = LOAD * 1e-12 * VDD ** 2
        self.assertLess(abs(figure), 0.1 * load_energy)
        self.assertGreater(abs((figure - load_energy) / hand), 2)


if __name__ == "__main__":
    unittest.main()
