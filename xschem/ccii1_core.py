"""Types out xschem/ccii1_core.sch: CCII1 with its gain array, the cell that the layout core draws.

    python3 xschem/ccii1_core.py
"""

from pathlib import Path

from schematic import Schematic

PMOS, PMOS_SWITCH, NMOS, NMOS_LVT = "pfet_01v8_lvt", "pfet_01v8", "nfet_01v8", "nfet_01v8_lvt"

UNIT_P = dict(w=16, length=1, fingers=2)
CASCODE_P = dict(w=24, length=0.5, fingers=2)
UNIT_N = dict(w=4, length=16, fingers=1)
CASCODE_N = dict(w=4, length=0.5, fingers=1)
SWITCH = dict(w=0.42, length=0.15, fingers=1)
PAIR = dict(w=80, length=1, fingers=8)
MIRROR = dict(w=180, length=1, fingers=30)
TAIL = dict(w=60, length=1, fingers=15)
CC_SIDE = 30
RZ_LENGTH = 0.8

# gain slices: slice 0 always on, then en1, en2 twice, en3 four times
SLICES = [None, "en1", "en2", "en2", "en3", "en3", "en3", "en3"]
GROUPS = ["en1", "en2", "en3"]

PORTS = ["vdd", "vss", "y", "fb", "xo", "gp", "z", "nb", "nc", "pc", "tb",
         "en1", "en1_b", "en2", "en2_b", "en3", "en3_b"]


def conveyor(sheet):
    sheet.text(-80, -240, "mirror load")
    sheet.text(-80, -210, "Six unit widths for each 10 uA, so M4 keeps its\n"
                          "saturation above gp at ff, 1.62 V, 85 C while gp\n"
                          "swings with a full-scale x current.")
    sheet.mos(0, 0, "M3", PMOS, **MIRROR, drain="d2", gate="d2", source="vdd", body="vdd")
    sheet.mos(280, 0, "M4", PMOS, **MIRROR, drain="gp", gate="d2", source="vdd", body="vdd")
    sheet.text(-80, 110, "input pair")
    sheet.text(-80, 140, "gm about 2.2 mS at 150 uA a side for the\n"
                         "input noise. lvt keeps the tail node above\n"
                         "0.3 V at a 1.0 V common mode at ss, -40 C.")
    sheet.mos(0, 320, "M2", NMOS_LVT, **PAIR, drain="d2", gate="fb", source="s", body="vss")
    sheet.mos(280, 320, "M1", NMOS_LVT, **PAIR, drain="gp", gate="y", source="s", body="vss")
    sheet.text(-80, 420, "tail")
    sheet.text(-80, 450, "Thirty copies of the tb diode at equal density.")
    sheet.mos(140, 620, "Mt", NMOS, **TAIL, drain="s", gate="tb", source="vss", body="vss")
    sheet.text(720, -240, "compensation")
    sheet.text(720, -210, "Cc with Rz in series makes gp the dominant\n"
                          "pole and puts a zero near the x node and\n"
                          "mirror poles.")
    sheet.mim(800, 0, "Cc", CC_SIDE, CC_SIDE, "cz", "vdd")
    sheet.resistor(800, 160, "Rz", "res_high_po_1p41", RZ_LENGTH, "cz", "gp", "vss")


def x_device(sheet):
    x0 = 1320
    sheet.text(x0, -240, "x source units")
    sheet.text(x0, -210, "Four PMOS units, W/L 16 for 0.18 V of Vdsat at\n"
                         "ff, 85 C, so the unit and its cascode fit between\n"
                         "1.62 V and x at 1.15 V. 16 um2 of gate each for\n"
                         "the copies' DC match.")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 0, f"Mo{k}", PMOS, **UNIT_P, drain="p", gate="gp", source="vdd", body="vdd")
    sheet.text(x0, 230, "x cascodes")
    sheet.text(x0, 260, "W/L 48 for about 0.11 V of Vdsat.")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 300, f"Mpc{k}", PMOS, **CASCODE_P, drain="xo", gate="pc", source="p", body="vdd")
    sheet.text(x0, 400, "x sink cascodes")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 460, f"Mnc{k}", NMOS, **CASCODE_N, drain="xo", gate="nc", source="q", body="vss")
    sheet.text(x0, 560, "x sink units")
    sheet.text(x0, 590, "Long and in strong inversion, Vov about 0.35 V,\n"
                        "so the noise current that the copies carry to z\n"
                        "stays low.")
    for k in range(4):
        sheet.mos(x0 + 80 + 280 * k, 760, f"Ms{k}", NMOS, **UNIT_N, drain="q", gate="nb", source="vss", body="vss")


def gain_slices(sheet):
    x0 = 2700
    sheet.text(x0, -340, "gain slices")
    sheet.text(x0, -310, "Each slice is a copy of one x unit, a quarter of the x device. An off slice\n"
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
        sheet.mos(x, 320, f"Mnz{k}", NMOS, **CASCODE_N, drain="z", gate=nz, source=f"nu{k}", body="vss")
        sheet.mos(x + 260, 320, f"Mnd{k}", NMOS, **CASCODE_N, drain="vdd", gate=nd, source=f"nu{k}", body="vss")
        sheet.mos(x, 480, f"Mn{k}", NMOS, **UNIT_N, drain=f"nu{k}", gate="nb", source="vss", body="vss")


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
    gain_slices(sheet)
    cascode_switches(sheet)
    sheet.write(Path(__file__).with_suffix(".sch"))


if __name__ == "__main__":
    main()
