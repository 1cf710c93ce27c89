#!/usr/bin/env python3
"""Types out xschem/amp_control.sch from the device table below.

Usage: python3 xschem/amp_control.py > xschem/amp_control.sch
"""

MOS_AREAS = '''ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0'''

PORTS = [("iopin", "VDD"), ("iopin", "VSS"), ("ipin", "VCM"), ("ipin", "PHA"), ("ipin", "PHB"), ("ipin", "PHC"),
         ("ipin", "IBIAS"), ("ipin", "EN"), ("ipin", "PRESET"),
         ("opin", "IKA"), ("opin", "IKB"), ("opin", "IKC")]

# star of the three phases: 500k halves of five L 100 units
HALF_UNITS = 5
UNIT_L = 100


def chain(prefix, start, middle, end):
    """Two halves in series, start to middle to end, as (name, top, bottom) units."""
    nets = [start] + [f"{prefix}{i}" for i in range(1, HALF_UNITS)] + [middle] \
        + [f"{prefix}{i}" for i in range(HALF_UNITS + 1, 2 * HALF_UNITS)] + [end]
    return [(f"R{prefix}{i + 1}", nets[i], nets[i + 1]) for i in range(2 * HALF_UNITS)]


def mos(kind, name, d, g, s, b, w, l, nf=1, count=1):
    """count > 1 repeats the instance, so that ratios come from equal devices."""
    if count > 1:
        name = f"{name}[{count - 1}:0]"
    return ("mos", kind, name, dict(D=d, G=g, S=s, B=b), dict(L=l, W=w, nf=nf))


def res(name, top, bottom, length):
    return ("res", name, top, bottom, length)


def cap(name, top, bottom, side):
    return ("cap", name, top, bottom, side)


# groups of (heading, [(device, note)]), and free notes under the ports
GROUPS = []
NOTES = []


def group(heading, *items):
    GROUPS.append((heading, list(items)))


group("enable",
      (mos("nfet_01v8", "MI1", "ENB", "EN", "VSS", "VSS", 0.42, 0.15), "W/L 0.42/0.15: logic only"),
      (mos("pfet_01v8", "MI2", "ENB", "EN", "VDD", "VDD", 0.84, 0.15), "W/L 0.84/0.15: logic only"),
      (mos("nfet_01v8", "MI3", "PRB", "PRESET", "VSS", "VSS", 0.42, 0.15), "PRESET inverter"),
      (mos("pfet_01v8", "MI4", "PRB", "PRESET", "VDD", "VDD", 0.84, 0.15), "PRESET inverter"))

BIAS_UNITS = 10
bias = []
for phase in "ABC":
    for i in range(BIAS_UNITS):
        top = f"X{phase}" if i == 0 else f"B{phase}{i}"
        bottom = "VCM" if i == BIAS_UNITS - 1 else f"B{phase}{i + 1}"
        bias.append((res(f"RB{phase}{i + 1}", top, bottom, UNIT_L),
                     "ten units of L 100: 1 MOhm from each X to VCM" if phase == "A" and i == 0 else ""))
group("coupling: the detector reads no DC offset of a phase",
      (cap("CCA", "XA", "PHA", 35), "35 um square MIM, 2.5 pF, bottom plate on PH: corner 320 kHz with 200k at X"),
      (cap("CCB", "XB", "PHB", 35), ""),
      (cap("CCC", "XC", "PHC", 35), ""),
      *bias)
NOTES.append("Each X takes its DC through its own resistor, so that the star and N carry no "
             "common-mode current: a slow common-mode step then moves no level against N.")

star = []
for phase, tap in (("A", "TA"), ("B", "TB"), ("C", "TC")):
    units = chain(f"S{phase}", f"X{phase}", tap, "N")
    for i, (name, top, bottom) in enumerate(units):
        star.append((res(name, top, bottom, UNIT_L),
                     f"L {UNIT_L}: five units a half, X{phase} to N, {tap} halfway" if i == 0 else ""))
group("star: the mean N and the taps halfway to it", *star)

cross = []
for far, (one, other) in (("A", ("B", "C")), ("B", ("C", "A")), ("C", ("A", "B"))):
    units = chain(f"Y{far}", f"X{one}", f"M{far}", f"X{other}")
    for i, (name, top, bottom) in enumerate(units):
        cross.append((res(name, top, bottom, UNIT_L),
                      f"M{far} = (X{one} + X{other})/2, minus half of X{far} about N; each X sees 250k" if i == 0 else ""))
group("midpoints of the other two phases", *cross)

followers = []
for gate in ("TA", "TB", "TC", "MA", "MB", "MC"):
    followers.append((mos("nfet_01v8_lvt", f"MF{gate}", "VDD", gate, "S", "VSS", 32, 1, 4),
                      "W/L 32/1 lvt: deep weak inversion as OTA1's pair, 32 um2 for matching" if gate == "TA" else ""))
for i in range(6):
    followers.append((mos("nfet_01v8_lvt", f"MR{i + 1}", "VDD", "N", "SR", "VSS", 32, 1, 4),
                      "replica at N with half the tail: m = 2 sets the target" if i == 0 else ""))
group("detector: six source-coupled followers and their replica", *followers)

group("bias",
      (mos("nfet_01v8", "MB0", "IBIAS", "IBIAS", "VSS", "VSS", 4, 8, count=10), "ten W/L 4/8 units: IBIAS diode, ratios from equal devices"),
      (mos("nfet_01v8", "MTM", "S", "IBIAS", "VSS", "VSS", 4, 8, count=4), "four units: main tail, 1 uA"),
      (mos("nfet_01v8", "MTR", "SR", "IBIAS", "VSS", "VSS", 4, 8, count=2), "two units: replica tail, 0.5 uA"),
      (mos("nfet_01v8", "MB1", "PB", "IBIAS", "VSS", "VSS", 4, 8, count=12),
       "twelve units: 3 uA pull PB's gates down within about 0.5 us of EN"),
      (mos("pfet_01v8_lvt", "MPB", "PB", "PB", "VDD", "VDD", 4, 4, count=6), "six W/L 4/4 lvt units: PMOS diode, 0.5 uA a unit"),
      (mos("pfet_01v8_lvt", "MPT", "CSO", "PB", "VDD", "VDD", 4, 4, count=2), "two units: error amplifier tail, 1 uA"),
      (mos("pfet_01v8_lvt", "MPP", "PP", "PB", "VDD", "VDD", 4, 4, count=10), "ten units: 5 uA into the preset diode"),
      (mos("pfet_01v8", "MPS", "VPRE", "PRB", "PP", "VDD", 1, 0.15), "preset current only while PRESET is high"),
      (mos("pfet_01v8_lvt", "MPW", "PW", "PB", "VDD", "VDD", 2, 2, count=8),
       "eight W/L 2/2 lvt units, light on PB: about 4 uA more into CSO"),
      (mos("pfet_01v8", "MSW", "CSO", "PRB", "PW", "VDD", 1, 0.15), "only while PRESET is high, so that CSO is up at the release"),
      (mos("nfet_01v8", "MBS", "BS", "IBIAS", "VSS", "VSS", 4, 1, count=2),
       "two W/L 4/1 units, about 4 uA: S and SR start high and must settle before the release"),
      (mos("nfet_01v8", "MBR", "BR", "IBIAS", "VSS", "VSS", 4, 1, count=2), "equal on SR, so that both fall together"),
      (mos("nfet_01v8", "MSS", "S", "PRESET", "BS", "VSS", 0.42, 0.15), "only while PRESET is high"),
      (mos("nfet_01v8", "MSR", "SR", "PRESET", "BR", "VSS", 0.42, 0.15), ""))

group("error amplifier",
      (mos("pfet_01v8", "MEA", "DN", "S", "CSO", "CSO", 32, 4, 4), "W/L 32/4: standard Vt, which matches better than lvt, S on the diode side"),
      (mos("pfet_01v8", "MEB", "VREG", "SR", "CSO", "CSO", 32, 4, 4), "SR on the output side: VREG rises with the amplitude"),
      (mos("nfet_01v8", "MLA", "DN", "DN", "VSS", "VSS", 4, 8), "W/L 4/8: load mirror, low gm against the pair's"),
      (mos("nfet_01v8", "MLB", "VREG", "DN", "VSS", "VSS", 4, 8), ""))

ZERO_UNITS = 9
rz = [(res(f"RZ{i + 1}", "VREG" if i == 0 else f"Z{i}", "VINT" if i == ZERO_UNITS - 1 else f"Z{i + 1}", UNIT_L),
       "9 units of L 100: 0.9 MOhm, zero at 0.9 us with CREG" if i == 0 else "") for i in range(ZERO_UNITS)]
group("integrator and its zero",
      (cap("CREG", "VINT", "VSS", 22), "22 um square MIM, 1 pF: integral gain 1.2 to 2.5e6 per second"),
      (cap("CF", "VREG", "VSS", 6), "6 um square: pole near 2 MHz against the 12 MHz ripple"),
      *rz)

rs = [(res(f"RS{i + 1}", "VS" if i == 0 else f"V{i}", "VSS" if i == 3 else f"V{i + 1}", 5.3),
       "four units of L 5.3: 25k, sets about 30 uS from VREG" if i == 0 else "") for i in range(4)]
group("current outputs",
      (mos("nfet_01v8_lvt", "MV", "PG", "VREG", "VS", "VSS", 4, 2), "W/L 4/2 lvt: VREG to current, 0 to 11 uA at tt"),
      *rs,
      (mos("pfet_01v8_lvt", "MPD", "PG", "PG", "VDD", "VDD", 8, 4, 2), "W/L 8/4 lvt: output diode, 1:1"),
      (mos("pfet_01v8_lvt", "MKA", "IKA", "PG", "VDD", "VDD", 8, 4, 2), "1:1 into IB2A"),
      (mos("pfet_01v8_lvt", "MKB", "IKB", "PG", "VDD", "VDD", 8, 4, 2), "1:1 into IB2B"),
      (mos("pfet_01v8_lvt", "MKC", "IKC", "PG", "VDD", "VDD", 8, 4, 2), "1:1 into IB2C"))

group("preset",
      (mos("nfet_01v8_lvt", "MVP", "VPRE", "VPRE", "VSP", "VSS", 4, 2, count=2), "two MV on half of RS: VREG that gives 2.5 uA"),
      (res("RSP1", "VSP", "V0", 5.3), "two RS units"),
      (res("RSP2", "V0", "VSS", 5.3), ""),
      (mos("nfet_01v8", "MSV", "VREG", "PRESET", "VPRE", "VSS", 0.42, 0.15), "preloads VREG"),
      (mos("nfet_01v8", "MSI", "VINT", "PRESET", "VPRE", "VSS", 0.42, 0.15), "and CREG, with the ring held"))

group("off state",
      (mos("nfet_01v8", "MQ1", "VREG", "ENB", "VSS", "VSS", 0.42, 0.15), "VREG low"),
      (mos("nfet_01v8", "MQ2", "VINT", "ENB", "VSS", "VSS", 0.42, 0.15), "CREG empty"),
      (mos("pfet_01v8", "MQ3", "PG", "EN", "VDD", "VDD", 0.42, 0.15), "outputs off"),
      (mos("pfet_01v8", "MQ4", "PB", "EN", "VDD", "VDD", 0.42, 0.15), "PMOS bias off"),
      (mos("nfet_01v8", "MQ5", "IBIAS", "ENB", "VSS", "VSS", 0.42, 0.15), "NMOS bias off"))


def lab(x, y, net, right, index):
    flip = 1 if right else 0
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{index} lab={net}}}"


def write():
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    for i, (kind, net) in enumerate(PORTS):
        x = -400 + 120 * (i % 5)
        y = -300 + 40 * (i // 5)
        lines.append(f"C {{devices/{kind}.sym}} {x} {y} 0 0 {{name=p{i + 1} lab={net}}}")

    for i, note in enumerate(NOTES):
        lines.append(f"T {{{note}}} 400 {-300 + 40 * i} 0 0 0.2 0.2 {{}}")

    labels = 0
    y = -120
    for heading, items in GROUPS:
        lines.append(f"T {{{heading}}} -40 {y} 0 0 0.4 0.4 {{}}")
        y += 180
        for column, (device, note) in enumerate(items):
            x = 260 * (column % 8)
            row_y = y + 280 * (column // 8)
            if device[0] == "mos":
                _, kind, name, pins, size = device
                lines.append(f"C {{sky130_fd_pr/{kind}.sym}} {x} {row_y} 0 0 {{name={name} "
                             f"L={size['L']} W={size['W']} nf={size['nf']} mult=1 model={kind} spiceprefix=X")
                lines.append(MOS_AREAS + "}")
                top, bottom = ("S", "D") if kind.startswith("pfet") else ("D", "S")
                for dx, dy, pin, right in ((20, -30, top, True), (-20, 0, "G", False),
                                           (20, 30, bottom, True), (20, 0, "B", True)):
                    labels += 1
                    lines.append(lab(x + dx, row_y + dy, pins[pin], right, labels))
            elif device[0] == "res":
                _, name, top, bottom, length = device
                lines.append(f"C {{sky130_fd_pr/res_high_po_0p35.sym}} {x} {row_y} 0 0 "
                             f"{{name={name} L={length} model=res_high_po_0p35 spiceprefix=X mult=1}}")
                for dx, dy, net, right in ((0, -30, top, True), (0, 30, bottom, True), (-20, 0, "VSS", False)):
                    labels += 1
                    lines.append(lab(x + dx, row_y + dy, net, right, labels))
            else:
                _, name, top, bottom, side = device
                lines.append(f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {row_y} 0 0 "
                             f"{{name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X}}")
                for dy, net in ((-30, top), (30, bottom)):
                    labels += 1
                    lines.append(lab(x, row_y + dy, net, True, labels))
            if note:
                lines.append(f"T {{{note}}} {x + 40} {row_y - 75} 0 0 0.16 0.16 {{}}")
        y += 280 * ((len(items) + 7) // 8) + 60
    print("\n".join(lines))


if __name__ == "__main__":
    write()
