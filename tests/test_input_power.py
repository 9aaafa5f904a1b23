"""A quiet input toggle's energy in the Liberty against a second simulation."""

import os
import tempfile
import unittest

from char import config, liberty
from char.ngspice import Session

NETLIST = "build/extracted/PTNAND2_1.spice"
LIBERTY = "lib/atpex7t__tt_025C_1v80.lib"

# The grid slew nearest 0.1 ns, and each edge's window, ns.
INDEX = 3
WINDOW = 10.0

DECK = """* PTNAND2_1 A toggling with B low, simulated apart from the characteriser
{models}
.include "{netlist}"
.options {options}
.temp {temp:g}
vpwr vpwr 0 {vdd:g}
vpb vpb 0 {vdd:g}
va a 0 pwl(0 0 1n 0 {up_end:.6g}n {vdd:g} {down:.6g}n {vdd:g} {down_end:.6g}n 0)
vb b 0 0
xdut a b 0 0 vpb vpwr y PTNAND2_1
cy y 0 1f
.end
"""


def liberty_figures():
    """The slew and A's rise and fall energy when B is low, from the committed Liberty, ns and pJ."""
    with open(LIBERTY) as handle:
        library = liberty.read(handle.read())
    template = library.one("power_lut_template", "passive_energy_template")
    slew = liberty.numbers(template.attributes["index_1"][0][0])[INDEX]
    groups = [group for group in library.one("cell", "PTNAND2_1").one("pin", "A").find("internal_power")
              if group.attributes.get("when") == "!B"]
    if len(groups) != 1:
        raise AssertionError(f"{LIBERTY} holds {len(groups)} groups of PTNAND2_1 A when !B, not one")
    rise, fall = (liberty.numbers(groups[0].one(kind).attributes["values"][0][0])[INDEX]
                  for kind in ("rise_power", "fall_power"))
    return slew, rise, fall


class QuietToggleTest(unittest.TestCase):
    def test_a_with_b_low_against_a_second_simulation(self):
        if not os.path.isfile(NETLIST):
            raise AssertionError(f"no {NETLIST}: run make first")
        corners, options = config.load("signoff/atpex7t.toml")
        tt = corners["tt"]
        slew, rise, fall = liberty_figures()
        down = 1 + WINDOW
        with tempfile.TemporaryDirectory() as folder:
            with open(os.path.join(folder, "toggle.sp"), "w") as handle:
                handle.write(DECK.format(models="\n".join(config.model_section(tt.process)),
                                         netlist=os.path.abspath(NETLIST), options=options, temp=tt.temp,
                                         vdd=tt.vdd, up_end=1 + slew, down=down, down_end=down + slew))
            session = Session(folder, os.path.join(folder, "toggle.log"))
            try:
                session.batch(["source toggle.sp"], [], "source")
                values = session.batch(
                    [f"tran {slew / 20:.4g}n {down + WINDOW:.6g}n 0 0.02n",
                     f"let drawn = -{tt.vdd:g} * (i(vpwr) + i(vpb))",
                     "meas tran e_up integ drawn from=1n to=" + f"{down:.6g}n",
                     "meas tran e_down integ drawn from=" + f"{down:.6g}n to={down + WINDOW:.6g}n",
                     "meas tran held_high find drawn at=" + f"{down - 0.01:.6g}n",
                     "meas tran held_low find drawn at=" + f"{down + WINDOW - 0.01:.6g}n",
                     "echo value e_up = $&e_up", "echo value e_down = $&e_down",
                     "echo value held_high = $&held_high", "echo value held_low = $&held_low"],
                    ["e_up", "e_down", "held_high", "held_low"], "toggle")
            finally:
                session.close()
        seconds = WINDOW * 1e-9
        simulated_rise = (values["e_up"] - values["held_high"] * seconds) * 1e12
        simulated_fall = (values["e_down"] - values["held_low"] * seconds) * 1e12
        self.assertAlmostEqual(rise, simulated_rise, delta=max(0.15 * abs(simulated_rise), 0.0002),
                               msg=f"rise: Liberty {rise:g} pJ, simulated {simulated_rise:g} pJ")
        self.assertAlmostEqual(fall, simulated_fall, delta=0.15 * abs(simulated_fall),
                               msg=f"fall: Liberty {fall:g} pJ, simulated {simulated_fall:g} pJ")


if __name__ == "__main__":
    unittest.main()
