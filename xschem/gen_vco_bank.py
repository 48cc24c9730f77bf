#!/usr/bin/env python3
# Generates vco_bank.sch (print to stdout): python3 gen_vco_bank.py > vco_bank.sch

from schematic import Sheet, num

UNIT_CAP = 2.95          # cap_cmim side, um
SWITCH_W = 5.0           # um, one finger
SWITCH_L = 0.13
PULL_W = 0.3             # pull-downs on the inner nodes, driven with the switch
PULL_L = 0.5

PITCH_X = 260
ROW_Y = 700


def unit(sheet, x, y, bit, index):
    tag = f"{bit}_{index}"
    plus, minus = f"SP{tag}", f"SN{tag}"
    sheet.cmim(x, y, f"CP{tag}", "TP", plus, UNIT_CAP)
    sheet.nmos(x, y + 200, f"M{tag}", plus, f"B{bit}", minus, SWITCH_W, SWITCH_L)
    sheet.cmim(x, y + 400, f"CN{tag}", minus, "TN", UNIT_CAP)
    sheet.nmos(x + 100, y + 100, f"PP{tag}", plus, f"B{bit}", "VSS", PULL_W, PULL_L)
    sheet.nmos(x + 100, y + 300, f"PN{tag}", minus, f"B{bit}", "VSS", PULL_W, PULL_L)


def main():
    sheet = Sheet("gen_vco_bank.py", "5-bit switched MIM bank, one unit per LSB, 31 units",
                  ["VDD", "VSS", "TP", "TN", "B4", "B3", "B2", "B1", "B0"])

    # units, one row per bit
    for row, bit in enumerate(range(4, -1, -1)):
        y = ROW_Y * row
        sheet.note(-300, y + 180, f"B{bit}: {2 ** bit} unit{'s' if bit else ''}", 0.3)
        for index in range(2 ** bit):
            unit(sheet, PITCH_X * index, y, bit, index)

    # sizing notes beside the B0 unit
    y = ROW_Y * 4
    sheet.note(30, y - 30, f"{num(UNIT_CAP)}u square, 13.5 fF: steps 9.0 fF side-equivalent (7.8 MHz, drawn, signoff/vco_bank.toml at tt) "
                           "on minus off, so 31 steps still cover the cap_cmim spread at the slow and fast "
                           "corners")
    sheet.note(40, y + 160, f"{num(SWITCH_W)}u/{num(SWITCH_L)}u in one finger: bank Q about 103 at code 16 "
                            "and 79 at code 31, and 101 at code 16 driven at the tank's swing (drawn, "
                            "signoff/vco_bank.toml at tt). Its junctions add to the 5.2 fF off floor of each unit, "
                            "so a wider switch buys Q and costs floor")
    sheet.note(130, y + 240, f"pull-downs {num(PULL_W)}u/{num(PULL_L)}u on the bit: they hold the inner "
                             "nodes at VSS while the unit is on and let them float off. At the swing an off node "
                             "dips below VSS and charges up through the junctions for hundreds of ns, so the "
                             "bank's Q is 91 from 16 ns at tt. A bias resistor's body is a lossy RC line at "
                             "2.44 GHz and held the off units' Q near 15")
    sheet.note(30, y + 470, "One series switch between the inner nodes: the differential virtual "
                            "ground sits mid-channel, so each side sees half the on resistance")

    print(sheet.text())


if __name__ == "__main__":
    main()
