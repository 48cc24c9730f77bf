#!/usr/bin/env python3
# Generates vco_tail.sch (print to stdout): python3 gen_vco_tail.py > vco_tail.sch
#
# The filter capacitors are arrays of repeated cap_cmim units of at most 30 um a side (Magic's
# generator stops at 30 um), one instance per unit and no multiplier, so the script writes them.

from schematic import Sheet, num

UNIT_CAP = 30.0          # cap_cmim side, um: 1.35 pF a unit
CT_UNITS = (3, 5)        # tail gate filter, rows x columns: 20.3 pF
CB_UNITS = (2, 4)        # buffer bias filter: 10.8 pF
CV_UNITS = (4, 4)        # varactor gate bias filter: 21.7 pF
RG_L = 44.0              # rppd length that sets VB, um: 0.40 V at tt, about 9 mV per um
RV_L = 1160.0            # rppd length of the VB filter, um: about 600 kOhm


def unit_pf():
    """Capacitance of one unit at cap_typ: 1.5 fF/um2 and 40 aF/um of edge."""
    return (1.5 * UNIT_CAP ** 2 + 0.04 * 4 * UNIT_CAP) / 1e3


def main():
    sheet = Sheet("gen_vco_tail.py", "VCO tail: 100 uA reference, filtered mirror to 2 x 2.9 mA, buffer and "
                  "varactor bias", ["VDD", "VSS", "IREF", "EN", "SP", "SN", "NB", "VB"])

    # reference, its switch replica and the tail gate filter
    sheet.nmos(300, 0, "MREF", "IREF", "IREF", "XR", 5, 1)
    sheet.note(340, -60, "5u/1u diode at 20 uA/um, one 5u finger like the legs")
    sheet.nmos(300, 200, "MSR", "XR", "VDD", "VSS", 1.54, 0.13)
    sheet.note(340, 140, "always-on replica of MS1 (40u/26), IREF never floats")
    sheet.resistor(700, 0, "rppd", "RT", "IREF", "NT", 0.5, 96)
    sheet.note(720, -60, "49 kohm")
    ct_pf = unit_pf() * CT_UNITS[0] * CT_UNITS[1]
    sheet.note(700, 140, f"CT below: {CT_UNITS[0] * CT_UNITS[1]} units, {ct_pf:.1f} pF with RT: "
                         "corner 145 kHz at tt, 178 kHz at fast")

    # tail legs, EN switches and the charge dummy
    sheet.nmos(1100, 0, "MT1", "SP", "NT", "XT1", 145, 1, 29)
    sheet.note(1140, -60, "145u/1u = 29 x MREF: 2.8 mA at tt, 2.3 mA at slow and 85 C where SP sits near 0.25 V")
    sheet.nmos(1100, 200, "MS1", "XT1", "EN", "VSS", 40, 0.13, 8)
    sheet.note(1140, 140, "40u/0.13u below the tail, so its capacitance stays off SP")
    sheet.nmos(1600, 0, "MT2", "SN", "NT", "XT2", 145, 1, 29)
    sheet.note(1640, -60, "same as MT1, interdigitated with MT1 and MREF")
    sheet.nmos(1600, 200, "MS2", "XT2", "EN", "VSS", 40, 0.13, 8)
    sheet.note(1640, 140, "same as MS1")
    sheet.nmos(2100, 0, "MD", "EN", "NT", "EN", 120, 1, 24)
    sheet.note(2140, -60, "charge dummy: its channel goes as EN rises and pays back the charge MT1 and MT2 "
                          "draw from CT")

    # buffer bias filter
    sheet.resistor(700, 500, "rppd", "RB", "IREF", "NB", 0.5, 231)
    sheet.note(720, 440, "117 kohm")
    cb_pf = unit_pf() * CB_UNITS[0] * CB_UNITS[1]
    sheet.note(700, 640, f"CB below: {CB_UNITS[0] * CB_UNITS[1]} units, {cb_pf:.1f} pF with RB: "
                         "corner 125 kHz at tt, 155 kHz at fast, kept apart from NT")

    # VB: a mirror leg from NT turned up by a PMOS pair into RG, then the RV and CV filter
    sheet.nmos(1100, 500, "MVN", "VD", "NT", "XV", 1, 1)
    sheet.note(1140, 440, "1u/1u leg from the filtered tail gate, a narrow copy of MREF's finger: "
                          "17 uA, always on like the reference so VB is settled before EN")
    sheet.nmos(1100, 700, "MSV", "XV", "VDD", "VSS", 0.31, 0.13)
    sheet.note(1140, 640, "0.31u/0.13u: MSR at the leg's current density (1.54u/5), so XV sits at XR and "
                          "the leg's VGS is MREF's")
    sheet.pmos(1600, 500, "MPD", "VD", "VD", "VDD", 8, 1)
    sheet.note(1640, 440, "8u/1u diode: wide enough that VD sits near NT (0.62 V at tt), so the leg's "
                          "VDS is near MREF's; 0.46 V at slow")
    sheet.pmos(1600, 700, "MPV", "VG", "VD", "VDD", 8, 1)
    sheet.note(1640, 640, "same as MPD, 1:1 into RG; 0.77 V or more across it at every corner")
    sheet.resistor(2100, 500, "rppd", "RG", "VG", "VSS", 0.5, RG_L)
    sheet.note(2120, 440, f"rppd 0.5u x {num(RG_L)}u, about 23 kohm: VB = I(leg) x RG = 0.40 V at tt, where "
                          "the varactor reaches about 4 MHz further up than down from the trim point, as the "
                          "band needs (at 0.30 V both are equal). The one size that moves VB, about 9 mV per um. At the locked corners the "
                          "leg current and rppd move opposite ways (0.38 V to 0.42 V)")
    sheet.resistor(2100, 700, "rppd", "RV", "VG", "VB", 0.5, RV_L)
    cv_pf = unit_pf() * CV_UNITS[0] * CV_UNITS[1]
    sheet.note(2120, 640, f"rppd 0.5u x {num(RV_L)}u, 600 kohm, no DC: with CV ({CV_UNITS[0] * CV_UNITS[1]} "
                          f"units, {cv_pf:.1f} pF) a 12 kHz corner at tt, 15 kHz at fast. A longer RV "
                          "lowers its noise at 1 MHz for the same C, sqrt(4kT/R)/(2 pi f C), and costs "
                          "less room than units")

    # estimated wire loads
    loads = [("CWIREF", "IREF", "20f"), ("CWEN", "EN", "15f"), ("CWSP", "SP", "5f"), ("CWSN", "SN", "5f"),
             ("CWNB", "NB", "10f"), ("CWVB", "VB", "10f"), ("CWNT", "NT", "15f"), ("CWXT1", "XT1", "5f"),
             ("CWXT2", "XT2", "5f"), ("CWXR", "XR", "2f"), ("CWVD", "VD", "3f"), ("CWXV", "XV", "2f"),
             ("CWVG", "VG", "3f")]
    for index, (name, net, value) in enumerate(loads):
        sheet.cpara(200 * index, 1100, name, net, value)
    sheet.note(0, 1200, "estimated wire loads")

    # filter capacitor arrays, units of at most 30u square
    arrays = [(0, 1500, "CT", "NT", CT_UNITS, "CT: tail gate filter"),
              (700, 1500, "CB", "NB", CB_UNITS, "CB: buffer bias filter"),
              (1300, 1500, "CV", "VB", CV_UNITS, "CV: varactor gate bias filter")]
    for x, y, prefix, net, shape, title in arrays:
        sheet.note(x - 30, y - 100, f"{title}, {shape[0]} x {shape[1]} units of {num(UNIT_CAP)}u square "
                                    f"({unit_pf():.3f} pF each)")
        sheet.cmim_array(x, y, prefix, net, "VSS", shape, UNIT_CAP)

    print(sheet.text())


if __name__ == "__main__":
    main()
