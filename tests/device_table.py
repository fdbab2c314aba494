from collections import Counter

from sculpt.blocks.ring_osc import MIM_SIDE


class DeviceTableChecks:
    """Checks every device table of (name, nfet or pfet, d, g, s, b, W, L, fingers) and (name, mim, top, bottom,
    side) rows passes. A test case sets DEVICES, PARTS and PORTS."""

    DEVICES, PARTS, PORTS = [], {}, []

    def test_names_are_unique_and_start_with_their_part(self):
        names = [row[0] for row in self.DEVICES]
        self.assertEqual([name for name, count in Counter(names).items() if count > 1], [])
        for name in names:
            with self.subTest(name=name):
                self.assertIn(name[0], self.PARTS)

    def test_only_kit_devices_of_drawable_size(self):
        for row in self.DEVICES:
            with self.subTest(device=row[0]):
                self.assertIn(row[1], ("nfet", "pfet", "mim"))
                if row[1] == "mim":
                    self.assertLessEqual(row[4], MIM_SIDE)
                else:
                    self.assertGreaterEqual(row[7], 0.35)
                    self.assertGreaterEqual(row[6] / row[8], 0.42)

    def test_every_port_reaches_a_device(self):
        nets = set()
        for row in self.DEVICES:
            nets.update(row[2:4] if row[1] == "mim" else row[2:6])
        self.assertEqual([port for port in self.PORTS if port not in nets], [])
