"""Types out xschem/bias.sch: the bias cell, with the replica stacks drawn from the conveyors' own devices.

    python3 xschem/bias.py
"""

from pathlib import Path

from schematic import Schematic
from ccii1_core import UNIT_P, CASCODE_P, UNIT_N, CASCODE_N, CONTROL_P, CONTROL_N, CONTROL_SINK, UNIT_BIAS
from zout import UNIT_P as UNIT_P2, CASCODE_P as CASCODE_P2

PMOS, PMOS_THICK, NMOS, NMOS_LVT = "pfet_01v8_lvt", "pfet_01v8", "nfet_01v8", "nfet_01v8_lvt"

REFERENCE = dict(w=6, length=16, fingers=2)
TAIL_DIODE = dict(w=2, length=1, fingers=1)
WIDLAR_1 = dict(w=20, length=1, fingers=2)
WIDLAR_2 = dict(w=80, length=1, fingers=8)
WIDLAR_R = 22.5
SINK2 = dict(w=8, length=8, fingers=1)
DECOUPLING = dict(w=60, length=20, fingers=3)

# unit copies in series under each cascode copy, one string for each 5 uA of the 10 uA reference.
# pc2's strings have two columns of 13 in parallel, half a step between 6 and 7 in series.
STRINGS = 2
PC_SERIES = 8
NC_SERIES = 8
PC2_SERIES = 13
PC2_COLUMNS = 2

PORTS = ["vdd", "vss", "nb", "nc", "pc", "tb", "nb2", "pc2", "pb", "abp", "abn", "nl"]


def references(sheet):
    sheet.text(-80, -200, "NMOS reference")
    sheet.text(-80, -170, "iref enters nb, 10 uA.")
    sheet.mos(0, 200, "Mref", NMOS, **REFERENCE, drain="nb", gate="nb", source="vss", body="vss")
    sheet.text(480, -200, "PMOS reference")
    sheet.mos(560, 0, "Mpb", PMOS, **UNIT_BIAS, drain="pb", gate="pb", source="vdd", body="vdd")
    sheet.mos(560, 200, "Mpbn", NMOS, **REFERENCE, drain="pb", gate="nb", source="vss", body="vss")


def pmos_replica(sheet, x0, prefix, bias, unit, cascode, series, columns=1):
    """STRINGS strings, each a cascode copy as a diode over columns of series unit copies in triode on bias"""
    for string in range(STRINGS):
        x = x0 + 280 * columns * string
        top = f"{prefix}t{string}"
        sheet.mos(x, 0, f"M{prefix}c{string}", PMOS, **cascode, drain=bias, gate=bias, source=top, body="vdd")
        for column in range(columns):
            tag = f"{string}" if columns == 1 else f"{string}_{column}"
            nodes = [top] + [f"{prefix}s{tag}_{k}" for k in range(series - 1)] + ["vdd"]
            for k in range(series):
                sheet.mos(x + 280 * column, 160 + 160 * k, f"M{prefix}u{tag}_{k}", PMOS, **unit,
                          drain=nodes[k], gate=bias, source=nodes[k + 1], body="vdd")


def nmos_replica(sheet, x0, prefix, bias, unit, cascode, series):
    for string in range(STRINGS):
        x = x0 + 280 * string
        top = f"{prefix}t{string}"
        sheet.mos(x, 0, f"M{prefix}c{string}", NMOS_LVT, **cascode, drain=bias, gate=bias, source=top, body="vss")
        nodes = [top] + [f"{prefix}s{string}_{k}" for k in range(series - 1)] + ["vss"]
        for k in range(series):
            sheet.mos(x, 160 + 160 * k, f"M{prefix}u{string}_{k}", NMOS_LVT, **unit,
                      drain=nodes[k], gate=bias, source=nodes[k + 1], body="vss")


def cascode_biases(sheet):
    x0 = 1040
    sheet.text(x0, -300, "CCII1 PMOS cascode bias")
    sheet.text(x0, -270, "Two strings share the 10 uA of Mpcn, 5 uA each as in a unit. Each is a copy of the\n"
                         "cascode as a diode over copies of the unit in series, whose gates sit on pc and\n"
                         "which run in triode. They hold the string's top where the unit's drain must sit:\n"
                         "Vdsat plus a margin that follows the unit's own corner and temperature.")
    sheet.mos(x0 - 280, 0, "Mpcn", NMOS, **REFERENCE, drain="pc", gate="nb", source="vss", body="vss")
    pmos_replica(sheet, x0, "pc", "pc", UNIT_P, CASCODE_P, PC_SERIES)

    x0 = 2000
    sheet.text(x0, -300, "CCII1 NMOS cascode bias")
    sheet.text(x0, -270, "The mirror image for nc, from copies of the NMOS unit and its cascode.")
    sheet.mos(x0 - 280, 0, "Mncp", PMOS, **UNIT_BIAS, drain="nc", gate="pb", source="vdd", body="vdd")
    nmos_replica(sheet, x0, "nc", "nc", UNIT_N, CASCODE_N, NC_SERIES)

    x0 = 2960
    sheet.text(x0, -300, "CCII2 PMOS cascode bias")
    sheet.text(x0, -270, "The same for pc2, from copies of CCII2's push unit and the cascode of one unit.")
    sheet.mos(x0 - 280, 0, "Mpcn2", NMOS, **REFERENCE, drain="pc2", gate="nb", source="vss", body="vss")
    pmos_replica(sheet, x0, "pq", "pc2", UNIT_P2, CASCODE_P2, PC2_SERIES, PC2_COLUMNS)

    x0 = 4240
    sheet.text(x0, -300, "cascode bias decoupling")
    sheet.text(x0, -270, "About 10 pF of gate on pc and on nc besides the replicas. A gain change swings seven\n"
                         "cascode gates between a rail and pc or nc, and their charge would otherwise kick\n"
                         "both biases by 0.3 V, with out moving 0.12 V for 6 us at ss_cold.")
    sheet.mos(x0, 0, "Mdpc", PMOS_THICK, **DECOUPLING, drain="vdd", gate="pc", source="vdd", body="vdd")
    sheet.mos(x0, 200, "Mdnc", NMOS, **DECOUPLING, drain="vss", gate="nc", source="vss", body="vss")


def tail(sheet):
    x0 = 4560
    sheet.text(x0, -300, "tail bias")
    sheet.text(x0, -270, "A Widlar source in weak inversion sets the tail current, about nUT ln 4 / Rw,\n"
                         "so it rises from cold to hot and the pair's gm moves less over temperature.\n"
                         "Mw1 is fed from pb, so the source is not self-biased.")
    sheet.mos(x0, 0, "Mwr", PMOS, **UNIT_BIAS, drain="wg", gate="pb", source="vdd", body="vdd")
    sheet.mos(x0, 200, "Mw1", NMOS, **WIDLAR_1, drain="wg", gate="wg", source="vss", body="vss")
    sheet.mos(x0 + 280, 200, "Mw2", NMOS, **WIDLAR_2, drain="wd", gate="wg", source="ws", body="vss")
    sheet.text(x0 + 320, 300, "Rw, about 5 kohm: 10 uA at tt")
    sheet.resistor(x0 + 280, 380, "Rw", "res_high_po_1p41", WIDLAR_R, "ws", "vss", "vss")
    sheet.mos(x0 + 280, 0, "Mwd", PMOS, **UNIT_BIAS, drain="wd", gate="wd", source="vdd", body="vdd")
    sheet.mos(x0 + 560, 0, "Mtbp", PMOS, **UNIT_BIAS, drain="tb", gate="wd", source="vdd", body="vdd")
    sheet.text(x0 + 560, 100, "Mtb is the diode that the tails copy.")
    sheet.mos(x0 + 560, 200, "Mtb", NMOS, **TAIL_DIODE, drain="tb", gate="tb", source="vss", body="vss")


def stage2_sink(sheet):
    x0 = 5520
    sheet.text(x0, -300, "stage 2 sink bias")
    sheet.mos(x0, 0, "Mnb2p", PMOS, **UNIT_BIAS, drain="nb2", gate="pb", source="vdd", body="vdd")
    sheet.mos(x0, 200, "Mref2", NMOS, **SINK2, drain="nb2", gate="nb2", source="vss", body="vss")


def class_ab(sheet):
    x0 = 6000
    sheet.text(x0, -300, "class-AB sink bias")
    sheet.text(x0, -270, "nl sets the control's sink in the core and the abp stack's sink. The wide lvt\n"
                         "diode leaves about 0.05 V of Vdsat, so the abp stack keeps its room at 1.62 V.")
    sheet.mos(x0, 0, "Mnlp", PMOS, **UNIT_BIAS, drain="nl", gate="pb", source="vdd", body="vdd")
    sheet.mos(x0, 200, "Mnl", NMOS_LVT, **CONTROL_SINK, drain="nl", gate="nl", source="vss", body="vss")

    x0 = 6480
    sheet.text(x0, -300, "abp replica stack")
    sheet.text(x0, -270, "Two copies of the PMOS unit over two copies of Mcp, at the core's density, so\n"
                         "vdd - abp is one unit's Vsg plus the control's at 5 uA. Mrcp sits in its own\n"
                         "n-well on pq, as Mcp does on gp, to keep the stack's room at ss, 1.62 V, -40 C.")
    for k in range(2):
        sheet.mos(x0 + 280 * k, 0, f"Mrpu{k}", PMOS, **UNIT_P, drain="pq", gate="pq", source="vdd", body="vdd")
        sheet.mos(x0 + 280 * k, 200, f"Mrcp{k}", PMOS, **CONTROL_P, drain="abp", gate="abp", source="pq", body="pq")
    sheet.mos(x0, 400, "Mrpk", NMOS_LVT, **CONTROL_SINK, drain="abp", gate="nl", source="vss", body="vss")

    x0 = 7200
    sheet.text(x0, -300, "abn replica stack")
    sheet.text(x0, -270, "The mirror image, two NMOS unit copies under two Mcn copies, fed from pb.")
    sheet.mos(x0, 0, "Mrns", PMOS, **UNIT_BIAS, drain="abn", gate="pb", source="vdd", body="vdd")
    for k in range(2):
        sheet.mos(x0 + 280 * k, 200, f"Mrcn{k}", NMOS_LVT, **CONTROL_N, drain="abn", gate="abn", source="nq", body="vss")
        sheet.mos(x0 + 280 * k, 400, f"Mrnu{k}", NMOS_LVT, **UNIT_N, drain="nq", gate="nq", source="vss", body="vss")


def main():
    sheet = Schematic("bias")
    sheet.ports(PORTS, x=-560)
    sheet.text(-560, -300, "Generated by xschem/bias.py; edit the script, not this file.")
    references(sheet)
    cascode_biases(sheet)
    tail(sheet)
    stage2_sink(sheet)
    class_ab(sheet)
    sheet.write(Path(__file__).with_suffix(".sch"))


if __name__ == "__main__":
    main()
