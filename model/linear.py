"""Linear model of the locked loop, and the linear bench: bandwidth and peaking over N at one corner.

Usage: linear.py (the bench, run by signoff), or linear.py plot CORNER=FOLDER ... for the closed-loop plot.
"""

import csv
import math
import sys
from pathlib import Path

import numpy as np
from scipy import optimize, signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import blocks, loop, measure
from benches.loop import RunError

F_REF = 50e6
PUMP_CODES = range(10, 46)
GRID = sorted(set(np.round(np.arange(8.0, 16.0 + 1e-9, 0.25), 4)) | {7.96, 15.8, 16.0})
PLOT_PATH = ROOT / "doc" / "plots" / "closed_loop.png"
TABLE = "linear.csv"


class Loop:
    """Charge-pump PLL in the phase domain, with the regulator between filter and ring.

    icp in A, r in ohm, c1 and c2 in F, kvco in Hz per volt of vctrl, n the divider's
    mean ratio, regulator the fitted vctrl-to-vreg response (its DC gain is divided out,
    because kvco is measured through the regulator already).
    """

    def __init__(self, icp, r, c1, c2, kvco, n, regulator, f_ref=F_REF):
        self.icp, self.r, self.c1, self.c2 = icp, r, c1, c2
        self.kvco, self.n, self.f_ref = kvco, n, f_ref
        self.poles = np.asarray(regulator.get("poles_hz", []), float)
        self.zeros = np.asarray(regulator.get("zeros_hz", []), float)
        if min(icp, r, c1, kvco, n, f_ref) <= 0 or c2 < 0 or np.any(self.poles <= 0) or np.any(self.zeros <= 0):
            raise RunError("a loop parameter is zero or negative")
        self.top = min(f_ref / 2, 1e9)

    def impedance(self, f):
        """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2))), in V/A."""
        s = 2j * np.pi * np.asarray(f, float)
        r, c1, c2 = self.r, self.c1, self.c2
        return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))

    def regulator(self, f):
        """H(s) = prod(1 + s / wz) / prod(1 + s / wp), its DC gain taken as 1."""
        f = np.asarray(f, float)
        h = np.ones(f.shape, complex)
        for zero in self.zeros:
            h *= 1 + 1j * f / zero
        for pole in self.poles:
            h /= 1 + 1j * f / pole
        return h

    def open_loop(self, f):
        """G(s) = Icp/(2 pi) * Z(s) * H(s) * 2 pi Kvco / s * 1/N * exp(-s T/2).

        The phase detector samples once a reference period, which we take as a delay of
        half a period.
        """
        f = np.asarray(f, float)
        s = 2j * np.pi * f
        sampling = np.exp(-s / (2 * self.f_ref))
        return (self.icp / (2 * np.pi) * self.impedance(f) * self.regulator(f)
                * 2 * np.pi * self.kvco / s / self.n * sampling)

    def closed_loop(self, f):
        """Output phase over reference phase, divided by N: G / (1 + G)."""
        g = self.open_loop(f)
        return g / (1 + g)

    def crossover_hz(self):
        return optimize.brentq(lambda f: abs(self.open_loop(f)) - 1, 1e3, self.top)

    def bandwidth_hz(self):
        """Frequency above the peak where |closed_loop| falls to 1/sqrt(2)."""
        f = np.logspace(3, math.log10(self.top), 2000)
        gain = np.abs(self.closed_loop(f))
        below = np.nonzero((gain[:-1] >= 1 / math.sqrt(2)) & (gain[1:] < 1 / math.sqrt(2)))[0]
        if len(below) == 0:
            raise RunError("the closed loop never falls to -3 dB")
        last = below[-1]
        return optimize.brentq(lambda x: abs(self.closed_loop(x)) - 1 / math.sqrt(2), f[last], f[last + 1])

    def peaking_db(self):
        f = np.logspace(3, math.log10(self.top), 4000)
        top = np.argmax(np.abs(self.closed_loop(f)))
        found = optimize.minimize_scalar(lambda x: -abs(self.closed_loop(10 ** x)),
                                         bounds=(math.log10(f[max(top - 1, 0)]), math.log10(f[min(top + 1, len(f) - 1)])),
                                         method="bounded")
        return max(0.0, 20 * math.log10(max(-found.fun, abs(self.closed_loop(f[top])))))

    def step(self, t):
        """Phase error (reference less divider phase) after a unit step of reference phase.

        E(s) = 1 / (s (1 + G(s))) with G = B / A, so the error is the step response of
        A / (A + B). The sampling delay is its second-order Padé approximant, so that the
        loop is rational, and time runs in microseconds to keep the polynomials sane.
        """
        unit = 1e-6
        tau = 1 / (2 * self.f_ref) / unit
        r, c1, c2 = self.r, self.c1, self.c2
        a = [c1 * r * c2 / unit ** 3, (c1 + c2) / unit ** 2, 0, 0]
        b = np.multiply(self.icp * self.kvco / self.n, [r * c1 / unit, 1])
        if tau > 0:
            a = np.polymul(a, [tau ** 2 / 12, tau / 2, 1])
            b = np.polymul(b, [tau ** 2 / 12, -tau / 2, 1])
        for zero in self.zeros:
            b = np.polymul(b, [1 / (2 * np.pi * zero * unit), 1])
        for pole in self.poles:
            a = np.polymul(a, [1 / (2 * np.pi * pole * unit), 1])
        a = np.trim_zeros(np.asarray(a, float), "f")
        _, response = signal.step(signal.lti(a, np.polyadd(a, b)), T=np.asarray(t, float) / unit)
        return response


# the bench

def tuning_fit(volts, row):
    points = [volts["vlo"], volts["vmid"], volts["vhi"]]
    return points, [row["lo"], row["mid"], row["hi"]]


def operating_point(volts, row, nfrac):
    """vctrl where the band reaches N times the reference, and the gain there, on the quadratic through its three points."""
    points, frequencies = tuning_fit(volts, row)
    vctrl = loop.vctrl_for(points, frequencies, nfrac * F_REF)
    fit = loop.quadratic(points, frequencies)
    return vctrl, loop.gain_at(fit, points[1], vctrl)


def worst(rows, key, pick):
    row = pick(rows, key=lambda r: r[key])
    return row[key], f"N {row['n']:g}, band {row['band']}, code {row['code']}"


def bench(corner):
    volts = blocks.ladder(corner)
    print("ladder: " + ", ".join(f"{name} {value:.4f} V" for name, value in volts.items()))
    bias = loop.settled_bias(corner, 16)
    ladder_points = {name[1:]: value for name, value in volts.items()}
    frequencies = blocks.bands(corner, bias, volts=ladder_points)
    table = blocks.counts(frequencies)
    for band in range(blocks.BANDS):
        f, c = frequencies[band], table[band]
        print(f"band {band}: {f['lo'] / 1e6:.1f} {f['mid'] / 1e6:.1f} {f['hi'] / 1e6:.1f} MHz, "
              f"counts {c['lo']} {c['mid']} {c['hi']}")

    currents = blocks.pump(corner, PUMP_CODES)
    filter_values = blocks.loop_filter(corner)
    print(f"filter: R {filter_values['r_ohm'] / 1e3:.3f} kOhm, C1 {filter_values['c1_f'] * 1e12:.1f} pF, "
          f"C2 {filter_values['c2_f'] * 1e12:.2f} pF")

    # band and code of each grid point, then the regulator at each band in use
    choices = {}
    for nfrac in GRID:
        band, code, failed = blocks.choose(table, nfrac)
        if failed:
            raise RunError(f"the logic's calibration fails at N = {nfrac}")
        choices[nfrac] = (band, code) + operating_point(volts, frequencies[band], nfrac)
    regulators, inputs = {}, {}
    for band in sorted({choice[0] for choice in choices.values()}):
        inside = [choice[2] for choice in choices.values() if choice[0] == band]
        vctrl = float(np.median(inside))
        regulators[band] = blocks.regulator(corner, band, vctrl, bias)
        inputs[band] = loop.regulator_input(corner, band, vctrl)
        print(f"regulator, band {band} at {vctrl:.3f} V: gain {regulators[band]['dc_gain']:.3f}, "
              f"pole {regulators[band]['poles_hz'][0] / 1e6:.1f} MHz")

    rows = []
    for nfrac, (band, code, vctrl, kvco) in choices.items():
        up, down = currents[code]
        icp = (up + down) / 2
        # the regulator's input sits on vctrl beside C2
        model = Loop(icp, filter_values["r_ohm"], filter_values["c1_f"], filter_values["c2_f"] + inputs[band], kvco,
                     nfrac, regulators[band])
        rows.append({
            "n": nfrac, "band": band, "code": code, "vctrl_v": vctrl, "kvco_hz_per_v": kvco, "icp_a": icp,
            "r_ohm": model.r, "c1_f": model.c1, "c2_f": model.c2,
            "reg_gain": regulators[band]["dc_gain"],
            "reg_poles_hz": " ".join(f"{p:.6g}" for p in regulators[band]["poles_hz"]),
            "reg_zeros_hz": " ".join(f"{z:.6g}" for z in regulators[band]["zeros_hz"]),
            "crossover_hz": model.crossover_hz(), "bw_hz": model.bandwidth_hz(), "peaking_db": model.peaking_db(),
        })
    write_table(corner.folder / TABLE, rows)
    for row in rows:
        print(f"N {row['n']:6.2f}: band {row['band']:2d}, code {row['code']:2d}, vctrl {row['vctrl_v']:.3f} V, "
              f"KVCO {row['kvco_hz_per_v'] / 1e9:.3f} GHz/V, icp {row['icp_a'] * 1e6:.2f} uA, "
              f"crossover {row['crossover_hz'] / 1e6:.3f} MHz, bandwidth {row['bw_hz'] / 1e6:.3f} MHz, "
              f"peaking {row['peaking_db']:.2f} dB")

    bw_min, bw_min_case = worst(rows, "bw_hz", min)
    bw_max, bw_max_case = worst(rows, "bw_hz", max)
    peaking, peaking_case = worst(rows, "peaking_db", max)
    print(f"least bandwidth at {bw_min_case}")
    print(f"largest bandwidth at {bw_max_case}")
    print(f"largest peaking at {peaking_case}")
    print(f"bw_min_mhz = {bw_min / 1e6:.4f}")
    print(f"bw_max_mhz = {bw_max / 1e6:.4f}")
    print(f"peaking_max_db = {peaking:.3f}")


COLUMNS = ["n", "band", "code", "vctrl_v", "kvco_hz_per_v", "icp_a", "r_ohm", "c1_f", "c2_f", "reg_gain",
           "reg_poles_hz", "reg_zeros_hz", "crossover_hz", "bw_hz", "peaking_db"]


def write_table(path, rows):
    with open(path, "w", newline="") as out:
        writer = csv.DictWriter(out, COLUMNS)
        writer.writeheader()
        for row in rows:
            writer.writerow({key: (f"{value:.6g}" if isinstance(value, float) else value) for key, value in row.items()})


def read_table(path):
    """Rows of a bench's table, each with its Loop rebuilt."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no such file")
    rows = []
    with open(path, newline="") as source:
        reader = csv.DictReader(source)
        if reader.fieldnames != COLUMNS:
            raise RunError(f"{path}: columns {reader.fieldnames}, expected {COLUMNS}")
        for number, record in enumerate(reader, 2):
            try:
                row = {key: float(record[key]) for key in COLUMNS if not key.startswith("reg_") or key == "reg_gain"}
                regulator = {name: [float(x) for x in record[f"reg_{name}"].split()] for name in ("poles_hz", "zeros_hz")}
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: not a number") from None
            regulator["dc_gain"] = row["reg_gain"]
            row["band"], row["code"] = int(row["band"]), int(row["code"])
            row["loop"] = Loop(row["icp_a"], row["r_ohm"], row["c1_f"], row["c2_f"], row["kvco_hz_per_v"], row["n"],
                               regulator)
            rows.append(row)
    if not rows:
        raise RunError(f"{path}: no rows")
    return rows


def closed_loop_plot(folders, path=PLOT_PATH):
    """|closed_loop| of every grid point, one panel a corner; folders maps corner to its linear run folder."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f = np.logspace(4, 7.3, 400)
    figure, axes = plt.subplots(1, len(folders), figsize=(11, 3.6), sharey=True, squeeze=False)
    for axis, (corner, folder) in zip(axes[0], folders.items()):
        rows = read_table(Path(folder) / TABLE)
        colours = plt.cm.viridis(np.linspace(0, 1, 16))
        for row in rows:
            axis.semilogx(f, 20 * np.log10(np.abs(row["loop"].closed_loop(f))), color=colours[row["band"]],
                          linewidth=0.7)
        bands = sorted({row["band"] for row in rows})
        axis.axhline(-3, color="0.6", linewidth=0.6)
        axis.axhline(2, color="0.6", linewidth=0.6, linestyle=":")
        axis.set_title(f"{corner}: bands {', '.join(map(str, bands))}", fontsize=9)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-20, 4)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0][0].set_ylabel("closed loop (dB)")
    figure.suptitle("linear bench: closed-loop response over N = 7.96 to 16 after the logic's trim "
                    "(blocks simulated on the schematic)", fontsize=9)
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "plot":
        folders = dict(argument.split("=", 1) for argument in sys.argv[2:])
        if not folders:
            sys.exit("usage: linear.py plot CORNER=FOLDER ...")
        closed_loop_plot(folders)
        return
    status = 0
    try:
        corner = loop.Corner()
        sys.stdout = loop.Progress(sys.stdout, corner.folder / "progress.log")
        bench(corner)
    except (RunError, measure.MeasureError) as problem:
        print(f"linear bench failed: {problem}")
        status = 1
    print(f"cpu_s = {loop.children_cpu():.0f}")
    sys.exit(status)


if __name__ == "__main__":
    main()
