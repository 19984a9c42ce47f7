"""Types out xschem/ccii1_core.sch: CCII1 with its gain array, the cell that the layout core draws.

    python3 xschem/ccii1_core.py
"""

from pathlib import Path

from schematic import Schematic

PMOS, PMOS_SWITCH, NMOS, NMOS_LVT = "pfet_01v8_lvt", "pfet_01v8", "nfet_01v8", "nfet_01v8_lvt"

UNIT_P = dict(w=40, length=2, fingers=2)
CASCODE_P = dict(w=32, length=0.5, fingers=2)
UNIT_N = dict(w=6, length=8, fingers=2)
CASCODE_N = dict(w=8, length=0.5, fingers=1)
SWITCH = dict(w=0.42, length=0.15, fingers=1)
PAIR = dict(w=120, length=0.5, fingers=12)
MIRROR = dict(w=270, length=1, fingers=45)
TAIL = dict(w=60, length=1, fingers=15)
UNIT_BIAS = dict(w=32, length=2, fingers=2)
SHIFT = dict(w=1, length=1, fingers=1)
CONTROL_P = dict(w=80, length=1, fingers=8)
CONTROL_N = dict(w=40, length=1, fingers=4)
CONTROL_SINK = dict(w=40, length=1, fingers=4)
CC_SIDE = 74
CG_SIDE = 16
RZ_LENGTH = 0.7
RZ_MODEL = "res_high_po_2p85"

# gain slices: slice 0 always on, then en1, en2 twice, en3 four times
SLICES = [None, "en1", "en2", "en2", "en3", "en3", "en3", "en3"]
GROUPS = ["en1", "en2", "en3"]

PORTS = ["vdd", "vss", "y", "fb", "xo", "gp", "z", "nb", "nc", "pc", "pb", "tb",
         "en1", "en1_b", "en2", "en2_b", "en3", "en3_b", "gn", "abp", "abn", "nl"]


def conveyor(sheet):
    sheet.text(-80, -240, "mirror load")
    sheet.text(-80, -210, "W/L 270 at 150 uA, so M4 keeps its saturation\n"
                          "above gp at ff, 85 C while gp swings with a\n"
                          "full-scale x current.")
    sheet.mos(0, 0, "M3", PMOS, **MIRROR, drain="d2", gate="d2", source="vdd", body="vdd")
    sheet.mos(280, 0, "M4", PMOS, **MIRROR, drain="gp", gate="d2", source="vdd", body="vdd")
    sheet.text(-80, 110, "pair cascodes")
    sheet.text(-80, 140, "Their gates ride on the tail node through Mls, so\n"
                         "the pair keeps about 0.15 V across it whatever y\n"
                         "does, and the follower's loop gain rises by 5 to 8 dB.")
    sheet.mos(0, 200, "M2c", NMOS_LVT, **PAIR, drain="d2", gate="vcg", source="d1", body="vss")
    sheet.mos(280, 200, "M1c", NMOS_LVT, **PAIR, drain="gp", gate="vcg", source="g1", body="vss")
    sheet.mos(560, 200, "Mlp", PMOS, **UNIT_BIAS, drain="vcg", gate="pb", source="vdd", body="vdd")
    sheet.mos(560, 360, "Mls", NMOS_LVT, **SHIFT, drain="vcg", gate="vcg", source="s", body="vss")
    sheet.text(-80, 420, "input pair")
    sheet.text(-80, 450, "W/L 240 at 150 uA a side, in moderate inversion\n"
                         "for gm and low thermal noise. lvt keeps the tail\n"
                         "node above 0.3 V at a 1.0 V common mode at ss, -40 C.")
    sheet.mos(0, 560, "M2", NMOS_LVT, **PAIR, drain="d1", gate="fb", source="s", body="vss")
    sheet.mos(280, 560, "M1", NMOS_LVT, **PAIR, drain="g1", gate="y", source="s", body="vss")
    sheet.text(-80, 660, "tail")
    sheet.text(-80, 690, "Thirty copies of the tb diode at equal density.")
    sheet.mos(140, 860, "Mt", NMOS, **TAIL, drain="s", gate="tb", source="vss", body="vss")
    sheet.text(720, -240, "compensation")
    sheet.text(720, -210, "Cc makes gp the dominant pole, and Rz puts a zero near\n"
                          "the unity crossing. Both are sized at the sourcing crest,\n"
                          "where the PMOS row's gm nearly doubles and so does the\n"
                          "crossing. Above the zero the crossing follows Rz, so Rz\n"
                          "is short (about 220 ohm) and Cc 11 pF.")
    sheet.mim(800, 0, "Cc", CC_SIDE, CC_SIDE, "cz", "vdd")
    sheet.resistor(800, 160, "Rz", RZ_MODEL, RZ_LENGTH, "cz", "gp", "vss")
    sheet.text(720, 300, "Cg carries gp to gn above a few MHz. At the sinking crest\n"
                         "Mcn carries under a tenth of Ib, and without Cg the gn\n"
                         "path integrates on the NMOS gates beside gp's pole. Only\n"
                         "0.5 pF, because more costs the full-scale gain at code 0\n"
                         "and ff_hot_high_rc (1.04 dB with 2 pF). Bottom plate on gn.")
    sheet.mim(800, 460, "Cg", CG_SIDE, CG_SIDE, "gp", "gn")


def x_device(sheet):
    x0 = 1320
    sheet.text(x0, -240, "x source units")
    sheet.text(x0, -210, "Four PMOS units idling at 5 uA, W/L 20, so the unit\n"
                         "and its cascode fit between 1.62 V and x at 1.15 V.\n"
                         "80 um2 of gate each, and 48 um2 on each NMOS unit,\n"
                         "hold the first gain step's sigma at 0.04 dB.")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 0, f"Mo{k}", PMOS, **UNIT_P, drain="p", gate="gp", source="vdd", body="vdd")
    sheet.text(x0, 230, "x cascodes")
    sheet.text(x0, 260, "W/L 64 for about 0.1 V of Vdsat.")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 300, f"Mpc{k}", PMOS, **CASCODE_P, drain="xo", gate="pc", source="p", body="vdd")
    sheet.text(x0, 400, "x sink cascodes")
    sheet.text(x0, 430, "lvt, so nc stays 0.3 V below a 1.62 V supply.")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 460, f"Mnc{k}", NMOS_LVT, **CASCODE_N, drain="xo", gate="nc", source="q", body="vss")
    sheet.text(x0, 560, "x NMOS units")
    sheet.text(x0, 590, "lvt at W/L 0.75, about 0.2 V of Vdsat at 5 uA, so the\n"
                        "abn replica stack fits under 1.62 V and the noise\n"
                        "current per uA stays near the old sinks'. L 8, because\n"
                        "the kit's 2 to 4 um bin fails at ff, 85 C.")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 760, f"Ms{k}", NMOS_LVT, **UNIT_N, drain="q", gate="gn", source="vss", body="vss")


def control(sheet):
    x0 = 1320
    y0 = 1100
    sheet.text(x0, y0 - 120, "class-AB control")
    sheet.text(x0, y0 - 90, "Mcp and Mcn float between gp and gn and carry Ib, 10 uA from Mcs into gp\n"
                            "and out of gn through Mck. With abp and abn from replica stacks in bias,\n"
                            "each unit idles at 5 uA, and at a 46 uA peak the off row keeps a third of that\n"
                            "or more. Mcp sits in its own n-well on gp, so its Vsg carries no body effect.\n"
                            "L = 1, because gp - gn grows with the supply and their replicas do not see it.")
    sheet.mos(x0 + 80, y0, "Mcp", PMOS, **CONTROL_P, drain="gn", gate="abp", source="gp", body="gp")
    sheet.mos(x0 + 360, y0, "Mcn", NMOS_LVT, **CONTROL_N, drain="gp", gate="abn", source="gn", body="vss")
    sheet.mos(x0 + 640, y0, "Mcs", PMOS, **UNIT_BIAS, drain="gp", gate="pb", source="vdd", body="vdd")
    sheet.mos(x0 + 920, y0, "Mck", NMOS_LVT, **CONTROL_SINK, drain="gn", gate="nl", source="vss", body="vss")


def gain_slices(sheet):
    x0 = 2700
    sheet.text(x0, -340, "gain slices")
    sheet.text(x0, -310, "Each slice is a copy of one x unit pair, a quarter of the x device. An off slice\n"
                         "steers both currents to the rails through dump cascodes at the same bias, so\n"
                         "pu and nu hold their on-state levels and gp sees the same load at every code.")
    for k, enable in enumerate(SLICES):
        x = x0 + 80 + 560 * k
        name = "always on" if enable is None else f"on {enable}"
        sheet.text(x - 40, -120, f"slice {k} {name}")
        pz, pd, nz, nd = ("pc", "vdd", "nc", "vss") if enable is None else \
            (f"pz_{enable}", f"pd_{enable}", f"nz_{enable}", f"nd_{enable}")
        sheet.mos(x, 0, f"Mp{k}", PMOS, **UNIT_P, drain=f"pu{k}", gate="gp", source="vdd", body="vdd")
        sheet.mos(x, 160, f"Mpz{k}", PMOS, **CASCODE_P, drain="z", gate=pz, source=f"pu{k}", body="vdd")
        sheet.mos(x + 260, 160, f"Mpd{k}", PMOS, **CASCODE_P, drain="vss", gate=pd, source=f"pu{k}", body="vdd")
        sheet.mos(x, 320, f"Mnz{k}", NMOS_LVT, **CASCODE_N, drain="z", gate=nz, source=f"nu{k}", body="vss")
        sheet.mos(x + 260, 320, f"Mnd{k}", NMOS_LVT, **CASCODE_N, drain="vdd", gate=nd, source=f"nu{k}", body="vss")
        sheet.mos(x, 480, f"Mn{k}", NMOS_LVT, **UNIT_N, drain=f"nu{k}", gate="gn", source="vss", body="vss")


def cascode_switches(sheet):
    x0 = 2700
    y0 = 900
    sheet.text(x0, y0 - 120, "cascode gate switches")
    sheet.text(x0, y0 - 90, "Each group's cascode gates take pc or nc through a transmission gate and\n"
                            "the rail through a pull device. These carry no DC current, so minimum size.")
    for index, enable in enumerate(GROUPS):
        x = x0 + 80 + 1400 * index
        on, off = enable, f"{enable}_b"
        # z-side gates follow the enable, dump-side gates its complement
        rows = [
            (f"pz_{enable}", "pc", on, off),
            (f"pd_{enable}", "pc", off, on),
            (f"nz_{enable}", "nc", on, off),
            (f"nd_{enable}", "nc", off, on),
        ]
        for row, (net, bias, pass_n, pass_p) in enumerate(rows):
            y = y0 + 200 * row
            tag = net.replace("_en", "")
            sheet.mos(x, y, f"Mtn_{tag}", NMOS, **SWITCH, drain=bias, gate=pass_n, source=net, body="vss")
            sheet.mos(x + 280, y, f"Mtp_{tag}", PMOS_SWITCH, **SWITCH, drain=net, gate=pass_p, source=bias, body="vdd")
            # the pull device is on while the pass gate is off
            if bias == "pc":
                sheet.mos(x + 560, y, f"Mr_{tag}", PMOS_SWITCH, **SWITCH, drain=net, gate=pass_n, source="vdd", body="vdd")
            else:
                sheet.mos(x + 560, y, f"Mr_{tag}", NMOS, **SWITCH, drain=net, gate=pass_p, source="vss", body="vss")


def main():
    sheet = Schematic("ccii1_core")
    sheet.ports(PORTS)
    sheet.text(-1200, -300, "Generated by xschem/ccii1_core.py; edit the script, not this file.")
    conveyor(sheet)
    x_device(sheet)
    control(sheet)
    gain_slices(sheet)
    cascode_switches(sheet)
    sheet.write(Path(__file__).with_suffix(".sch"))


if __name__ == "__main__":
    main()
