import unittest

from tacit_tank.measure import MeasurementError
from tacit_tank.sensitivity import (PORTS, Sensitivity, bias_amplitude, linear_slope, probe_bench, probe_core,
                                    probe_top, slope)
from tacit_tank.spice import SimulationError, instances_of

F0 = 2440e6

CORE = """* a core with two fingers a side
.subckt vco_core VDD VSS TP TN SP SN
XM1 SP TP VDD PW1 sg13_lv_nmos w=10u l=0.13u
XM2 VDD TP SP PW1 sg13_lv_nmos w=10u l=0.13u
XM3 SN TN VDD PW2 sg13_lv_nmos w=10u l=0.13u
XM4 VDD TN SN PW2 sg13_lv_nmos w=10u l=0.13u
X5 TP SP cap_cmim l=23.7u w=23.7u
.ends
"""


def readings(function, step):
    return {offset: function(offset) for offset in (step, -step, 2 * step)}


class SlopeTest(unittest.TestCase):
    def test_linear_port(self):
        # 12.5 MHz/mA, as both tail legs give
        found = readings(lambda x: F0 + 12.5e9 * x, 50e-6)
        central, across = linear_slope(found, 50e-6, 100e-6)
        self.assertAlmostEqual(central / 12.5e9, 1.0, places=9)
        self.assertAlmostEqual(across / 12.5e9, 1.0, places=9)

    def test_sign_and_scale(self):
        found = readings(lambda x: F0 - 145e6 * x, 5e-3)
        self.assertAlmostEqual(slope(found, 5e-3) / -145e6, 1.0, places=9)
        found = readings(lambda x: F0 - 290e6 * x, 5e-3)
        self.assertAlmostEqual(slope(found, 5e-3) / -145e6, 2.0, places=9)

    def test_slight_curvature_passes(self):
        # c d is 2% of K: the central slope stays exact and the check lets it through
        found = readings(lambda x: F0 + 7.5e6 * x + 7.5e6 * x ** 2, 20e-3)
        central, _ = linear_slope(found, 20e-3, 40e-3)
        self.assertAlmostEqual(central / 7.5e6, 1.0, places=6)

    def test_quadratic_port_is_refused(self):
        # c d is 40% of K
        found = readings(lambda x: F0 + 12.5e9 * x + 1e14 * x ** 2, 50e-6)
        with self.assertRaises(MeasurementError):
            linear_slope(found, 50e-6, 100e-6)

    def test_cubic_port_is_refused(self):
        # the slope from -d to +2d reads 2 c d^2 more than the central one, 16% of K here
        found = readings(lambda x: F0 + 12.5e9 * x + 1.0e17 * x ** 3, 100e-6)
        with self.assertRaises(MeasurementError):
            linear_slope(found, 100e-6, 200e-6)

    def test_within_resolution_passes(self):
        # a port with no sensitivity: both slopes are round-off, inside the resolution over d
        found = {20e-3: F0 + 500.0, -20e-3: F0, 40e-3: F0 - 300.0}
        central, _ = linear_slope(found, 20e-3, 40e-3)
        self.assertLess(abs(central), 2e4)

    def test_missing_reading(self):
        found = readings(lambda x: F0 + 12.5e9 * x, 50e-6)
        del found[100e-6]
        with self.assertRaises(MeasurementError):
            linear_slope(found, 50e-6, 100e-6)

    def test_garbled_reading(self):
        for bad in (float("nan"), -F0, 0.0, "2440"):
            for offset in (50e-6, -50e-6, 100e-6):
                found = readings(lambda x: F0 + 12.5e9 * x, 50e-6)
                found[offset] = bad
                with self.assertRaises(MeasurementError):
                    linear_slope(found, 50e-6, 100e-6)

    def test_bad_steps(self):
        found = readings(lambda x: F0 + 12.5e9 * x, 50e-6)
        with self.assertRaises(MeasurementError):
            slope(found, 0.0)
        with self.assertRaises(MeasurementError):
            linear_slope(found, 50e-6, 50e-6)

    def test_amplitude_at_the_bias(self):
        port = PORTS["tail"]
        found = {"tail": Sensitivity(port, 1.0, 1.0, {}, {port.step: 1.52, -port.step: 1.48, 2 * port.step: 1.6})}
        self.assertAlmostEqual(bias_amplitude(found), 1.50)
        with self.assertRaises(MeasurementError):
            bias_amplitude({})


class ProbeTest(unittest.TestCase):
    def test_gates_moved_behind_their_sources(self):
        text = probe_core(CORE, {"core_p": 0.02})
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt vco_core_probe VDD VSS TP TN SP SN")
        self.assertIn("XM1 SP TPG VDD PW1 sg13_lv_nmos w=10u l=0.13u", lines)
        self.assertIn("XM4 VDD TNG SN PW2 sg13_lv_nmos w=10u l=0.13u", lines)
        self.assertIn("X5 TP SP cap_cmim l=23.7u w=23.7u", lines)
        self.assertIn("VGATEP TPG TP dc 0.02", lines)
        self.assertIn("VGATEN TNG TN dc 0", lines)

    def test_core_without_devices_fails(self):
        with self.assertRaises(SimulationError):
            probe_core(CORE.replace("SN TN VDD", "SN TX VDD").replace("VDD TN SN", "VDD TX SN"), {})
        with self.assertRaises(SimulationError):
            probe_core("* empty\n", {})

    def test_top_carries_offsets(self):
        text = probe_top({"vb": -0.005})
        self.assertIn(".subckt tacit_tank_probe ", text)
        self.assertIn("vco_core_probe", text)
        self.assertIn("VOFFSETVB VB VBT dc -0.005", text)
        self.assertIn("VOFFSETNB NB NBT dc 0", text)
        tail = [line for line in text.splitlines() if line.endswith("vco_tail")]
        self.assertEqual(len(tail), 1)
        self.assertIn(" NBT VBT ", tail[0])

    def test_tail_currents(self):
        lines = probe_bench(CORE, {"tail": 50e-6})
        self.assertIn("ITAILP x1.sp 0 dc 5e-05", lines)
        self.assertIn("ITAILN x1.sn 0 dc 5e-05", lines)
        lines = probe_bench(CORE, {"tail_n": -50e-6})
        self.assertIn("ITAILP x1.sp 0 dc 0", lines)
        self.assertIn("ITAILN x1.sn 0 dc -5e-05", lines)

    def test_unknown_port(self):
        with self.assertRaises(SimulationError):
            probe_bench(CORE, {"coil": 1e-3})

    def test_varicaps_found_through_the_probe(self):
        library = ".subckt vco_varactor VSS TP TN VTUNE VB\nXCV1 GP VTUNE GN VSS sg13_hv_svaricap\n.ends\n"
        body = "\n".join([*probe_bench(CORE, {}), "X1 VDD 0 IREF EN VTUNE B4 B3 B2 B1 B0 OUTP OUTN tacit_tank_probe"])
        self.assertEqual(instances_of("sg13_hv_svaricap", body, [library]), ["x1.xvar.xcv1"])

    def test_every_port_has_a_step(self):
        for port in PORTS.values():
            self.assertGreater(port.step, 0)
            self.assertIn(port.unit, ("V", "A"))


if __name__ == "__main__":
    unittest.main()
