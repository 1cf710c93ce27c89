"""Writes the synthetic raw files of tests/cases (run: python3 tests/cases/make_cases.py).

The files it writes are generated, and carry known answers that
tests/test_measure.py checks.
"""

import pathlib

import numpy as np

HERE = pathlib.Path(__file__).parent
VCM = 0.9
STEP = 8e-9
STOP = 12e-6
SLOW_STOP = 16e-6
SHORT_STOP = 8e-6
ENABLE = 0.5e-6
RISE = 1.0e-6
TAU = 0.8e-6


def phase(t, frequency, amplitude, offset, lag, hd2=0.0, hd3=0.0, decay=None):
    grow = np.where(t > RISE, 1 - np.exp(-(t - RISE) / TAU), 0.0)
    if decay is not None:
        grow = np.where(t > RISE, np.exp(-(t - RISE) / decay), 0.0)
    w = 2 * np.pi * frequency * t - np.radians(lag)
    return VCM + offset + amplitude * grow * (np.cos(w) + hd2 * np.cos(2 * w) + hd3 * np.cos(3 * w))


def write(name, vectors, ascii=False, cut=None):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = (f"Title: synthetic case {name}\nDate: none\nPlotname: Transient Analysis\n"
              f"Flags: real\nNo. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n")
    header += "".join(f"\t{i}\t{n}\t{'time' if n == 'time' else 'voltage'}\n"
                      for i, n in enumerate(names))
    table = np.column_stack([vectors[n] for n in names])
    if ascii:
        body = "".join(f"{p}\t{row[0]:.12e}\n" + "".join(f"\t{x:.12e}\n" for x in row[1:])
                       for p, row in enumerate(table))
        data = (header + "Values:\n" + body).encode()
    else:
        data = (header + "Binary:\n").encode() + table.astype("<f8").tobytes()
    if cut is not None:
        data = data[:cut]
    (HERE / name).write_bytes(data)


def pins(t):
    """VCM, the supply and EN with a 1 ns edge at ENABLE."""
    supply = np.full_like(t, 2 * VCM)
    enable = supply * np.clip((t - ENABLE) / 1e-9 + 0.5, 0.0, 1.0)
    return {"time": t, "v(vcm)": np.full_like(t, VCM), "v(vddpin)": supply, "v(en)": enable}


def ring(stop, frequency, **shape):
    """The pins and three equal phases 120 degrees apart, to stop."""
    t = np.arange(0, stop + STEP / 2, STEP)
    vectors = pins(t)
    for key, lag in (("v(pha)", 0), ("v(phb)", 120), ("v(phc)", 240)):
        vectors[key] = phase(t, frequency, 0.150, 0.0, lag, **shape)
    return vectors


def main():
    t = np.arange(0, STOP + STEP / 2, STEP)
    base = pins(t)

    # three phases at 2 MHz: A leads, B lags A by 120, C lags B by 120
    good = dict(base)
    good["v(pha)"] = phase(t, 2.0e6, 0.150, 0.005, 0, hd3=0.02)
    good["v(phb)"] = phase(t, 2.0e6, 0.140, -0.003, 121, hd2=0.01)
    good["v(phc)"] = phase(t, 2.0e6, 0.130, 0.012, 240)
    write("three_phase.raw", good)
    write("three_phase_ascii.raw", good, ascii=True)

    swapped = dict(good)
    swapped["v(phb)"], swapped["v(phc)"] = good["v(phc)"], good["v(phb)"]
    write("swapped_order.raw", swapped)

    write("doubled_frequency.raw", ring(STOP, 4.0e6))

    write("dying_ring.raw", ring(STOP, 2.0e6, decay=4e-6))

    # 0.8 MHz, the lowest code at ss: a longer record holds its eight settled periods
    write("three_phase_slow.raw", ring(SLOW_STOP, 0.8e6, hd3=0.01))

    # the same ring in an 8 us record: eight periods do not fit after enable
    write("slow_short_record.raw", ring(SHORT_STOP, 0.8e6))

    no_enable = {key: value for key, value in good.items() if key != "v(en)"}
    write("no_enable.raw", no_enable)

    write("truncated.raw", good, cut=20000)
    (HERE / "garbled.raw").write_bytes(b"Title: synthetic case garbled.raw\nDate: none\n"
                                       b"Plotname: Transient Analysis\nFlags real\n#@!\n")


if __name__ == "__main__":
    main()
