#!/usr/bin/env python3
"""The bench channel: a board trace plus short twinax, as an uncoupled pair of lossy RLGC lines."""

import argparse
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf as rf
from scipy.optimize import least_squares, nnls

# line, per side
Z_ODD = 50.0                          # ohm
DELAY = 1.0e-9                        # s
LENGTH = 0.18                         # m
R_DC = 9.5                            # ohm/m
R_SKIN = 2.038e-2                     # ohm/m/sqrt(Hz)
TAN_DELTA = 0.02
L_LINE = Z_ODD * DELAY / LENGTH       # H/m
C_LINE = DELAY / (Z_ODD * LENGTH)     # F/m

# ladder
SECTIONS = 10
LADDER_SHARE = 0.1                    # of DELAY, the rest is the T line
SKIN_CORNERS = np.logspace(6, np.log10(2e10), 6)          # Hz
DIELECTRIC_CORNERS = np.logspace(6, np.log10(2e10), 4)    # Hz
FIT_BAND = (1e6, 8e9)                 # Hz
T_LINE_DELAY = DELAY * (1 - LADDER_SHARE)

# bench
UI = 250e-12
PULSE_RISE = 20e-12                   # 0-100 %
PULSE_START = 100e-12
NYQUIST = 2e9

# The line's Zc is infinite at DC, so scikit-rf is never asked below 1 Hz.
# There the skin term is under 4 mohm, far below R_DC * LENGTH.
DC_FLOOR = 1.0


def per_metre(f):
    """Series impedance and shunt admittance per metre of one side."""
    f = np.asarray(f, dtype=float)
    w = 2 * np.pi * f
    z = R_DC + R_SKIN * (1 + 1j) * np.sqrt(f) + 1j * w * L_LINE
    y = w * C_LINE * TAN_DELTA + 1j * w * C_LINE
    return z, y


def line(f):
    """One side between 50 ohm ports, as a scikit-rf 2-port."""
    f = np.maximum(np.asarray(f, dtype=float), DC_FLOOR)
    z, y = per_metre(f)
    media = rf.media.DefinedGammaZ0(rf.Frequency.from_f(f, unit="Hz"), z0_port=Z_ODD,
                                    z0=np.sqrt(z / y), gamma=np.sqrt(z * y))
    return media.line(LENGTH, unit="m")


def network(f):
    """Both sides as a single-ended 4-port: inp, inn, outp, outn."""
    side = line(f)
    s = np.zeros((len(side.f), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, near] = side.s[:, 0, 0]
        s[:, near, far] = side.s[:, 0, 1]
        s[:, far, near] = side.s[:, 1, 0]
        s[:, far, far] = side.s[:, 1, 1]
    return rf.Network(frequency=side.frequency, s=s, z0=Z_ODD, name="channel")


def sdd21(f):
    """Differential insertion gain, 100 ohm differential at both ends."""
    mixed = network(f)
    mixed.se2gmm(p=2)
    return mixed.s[:, 1, 0]


@dataclass
class Ladder:
    """Element values per metre of line, spread over SECTIONS pi sections."""
    skin_r: np.ndarray           # ohm/m, high-frequency R of each R-L section
    inductance: float            # H/m
    dielectric_g: np.ndarray     # S/m, high-frequency G of each R-C branch
    capacitance: float           # F/m

    def pack(self):
        return np.concatenate([self.skin_r, [self.inductance], self.dielectric_g, [self.capacitance]])

    @classmethod
    def unpack(cls, x):
        n = len(SKIN_CORNERS)
        return cls(x[:n], x[n], x[n + 1:-1], x[-1])


def _foster(f, corners):
    s = 2j * np.pi * np.asarray(f, dtype=float)[:, None]
    ratio = s / (2 * np.pi * corners)
    return ratio / (1 + ratio)


def section(ladder, f):
    """Series impedance and full shunt admittance of one ladder section."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    z = R_DC + _foster(f, SKIN_CORNERS) @ ladder.skin_r + s * ladder.inductance
    y = _foster(f, DIELECTRIC_CORNERS) @ ladder.dielectric_g + s * ladder.capacitance
    return z * LENGTH / SECTIONS, y * LENGTH / SECTIONS


def ladder_sparams(ladder, f):
    """S21 and S11 of the ladder and its T line between 50 ohm ports."""
    z, y = section(ladder, f)
    zy = z * y

    # identical pi sections cascade through their image parameters
    theta = SECTIONS * np.arccosh(1 + zy / 2)
    z_image = np.sqrt(z / y) / np.sqrt(1 + zy / 4)
    a = d = np.cosh(theta)
    b = z_image * np.sinh(theta)
    c = np.sinh(theta) / z_image

    # then the T line
    phase = 2 * np.pi * np.asarray(f, dtype=float) * T_LINE_DELAY
    t_a = t_d = np.cos(phase)
    t_b = 1j * Z_ODD * np.sin(phase)
    t_c = 1j * np.sin(phase) / Z_ODD
    a, b, c, d = a * t_a + b * t_c, a * t_b + b * t_d, c * t_a + d * t_c, c * t_b + d * t_d

    denominator = a + b / Z_ODD + c * Z_ODD + d
    return 2 / denominator, (a + b / Z_ODD - c * Z_ODD - d) / denominator


def ladder_abcd(ladder, f):
    """ABCD of one side of the netlist, ladder then T line, as arrays a, b, c, d over f."""
    f = np.maximum(np.asarray(f, dtype=float), DC_FLOOR)
    z, y = section(ladder, f)

    # arccosh(1 + zy/2) written as 2 asinh(sqrt(zy/4)), which keeps its precision near DC
    theta = 2 * SECTIONS * np.arcsinh(np.sqrt(z * y / 4))
    z_image = np.sqrt(z / y) / np.sqrt(1 + z * y / 4)
    a = d = np.cosh(theta)
    b = z_image * np.sinh(theta)
    c = np.sinh(theta) / z_image

    phase = 2 * np.pi * f * T_LINE_DELAY
    t_a = t_d = np.cos(phase)
    t_b = 1j * Z_ODD * np.sin(phase)
    t_c = 1j * np.sin(phase) / Z_ODD
    return a * t_a + b * t_c, a * t_b + b * t_d, c * t_a + d * t_c, c * t_b + d * t_d


def line_abcd(f):
    """ABCD of one side of the scikit-rf line, as arrays a, b, c, d over f."""
    abcd = line(f).a
    return abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]


def differential_abcd(f, ladder=None):
    """ABCD of the pair in the differential frame (volts p - n, current (ip - in) / 2).

    The sides are uncoupled, so each side's B doubles and C halves. With a ladder, the
    netlist's own ladder and T line are used, and without one the scikit-rf line.
    """
    a, b, c, d = line_abcd(f) if ladder is None else ladder_abcd(ladder, f)
    return a, 2 * b, c / 2, d


def starting_ladder():
    """The line's own loss on Foster sections, with L and C scaled to the ladder's delay."""
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 200)

    skin = R_SKIN * (1 + 1j) * np.sqrt(f)
    basis = _foster(f, SKIN_CORNERS) / np.abs(skin)[:, None]
    skin_r, _ = nnls(np.vstack([basis.real, basis.imag]),
                     np.concatenate([(skin / np.abs(skin)).real, (skin / np.abs(skin)).imag]))

    conductance = 2 * np.pi * f * C_LINE * TAN_DELTA
    basis = _foster(f, DIELECTRIC_CORNERS).real / conductance[:, None]
    dielectric_g, _ = nnls(basis, np.ones_like(f))

    return Ladder(skin_r, LADDER_SHARE * L_LINE, dielectric_g, LADDER_SHARE * C_LINE)


def fit_ladder():
    """Refine the ladder on the line's S21 and S11 over FIT_BAND.

    Scaling L and C down keeps the loss only while R is well below wL in the ladder.
    This line breaks that above a few hundred MHz (plain scaling gives 11 dB instead of 14 dB at 2 GHz),
    so we let least squares move every value from the scaled start.
    """
    f = np.logspace(np.log10(FIT_BAND[0]), np.log10(FIT_BAND[1]), 150)
    reference = line(f)
    s21_line, s11_line = reference.s[:, 1, 0], reference.s[:, 0, 0]

    # Loss is weighted three times phase and reflection because the eye depends on it most.
    # Only S11 is matched: the T line sits at the far end, so S22's phase cannot follow.
    def residual(x):
        s21, s11 = ladder_sparams(Ladder.unpack(x * scale), f)
        error = np.log(s21 / s21_line)
        return np.concatenate([3 * error.real, error.imag, (s11 - s11_line).real, (s11 - s11_line).imag])

    start = starting_ladder().pack()
    scale = np.where(start > 0, start, 1e-3 * start.max())
    solution = least_squares(residual, start / scale, bounds=(0, np.inf), xtol=1e-10, ftol=1e-10)
    if not solution.success:
        raise RuntimeError(f"ladder fit failed: {solution.message}")
    return Ladder.unpack(solution.x * scale)


def write_spice(path, ladder=None):
    """Write the subcircuit channel (inp inn outp outn) and return the ladder it uses."""
    ladder = fit_ladder() if ladder is None else ladder
    per_section = LENGTH / SECTIONS

    # drop sections the fit left empty
    skin = [(r * per_section, r / (2 * np.pi * fc) * per_section)
            for r, fc in zip(ladder.skin_r, SKIN_CORNERS) if r > 1e-6 * ladder.skin_r.max()]
    dielectric = [(1 / (g * per_section), g / (2 * np.pi * fc) * per_section)
                  for g, fc in zip(ladder.dielectric_g, DIELECTRIC_CORNERS)
                  if g > 1e-6 * ladder.dielectric_g.max()]

    lines = [
        "* Generated by model/channel.py, do not edit:",
        "*   python3 model/channel.py --spice build/channel/channel.spice",
        f"* Differential RLGC channel, {DELAY * 1e9:g} ns, {-20 * np.log10(abs(sdd21([NYQUIST])[0])):.1f} dB at "
        f"{NYQUIST / 1e9:g} GHz (scikit-rf line), {Z_ODD:g} ohm per side, sides uncoupled.",
        f"* Each side: {SECTIONS} pi sections carrying {LADDER_SHARE * DELAY * 1e12:.0f} ps and the loss, "
        f"then an ideal T line of {T_LINE_DELAY * 1e12:.0f} ps.",
        ".subckt channel inp inn outp outn",
    ]
    for side, start, end in (("p", "inp", "outp"), ("n", "inn", "outn")):
        lines.append(f"* side {side}")
        nodes = [start] + [f"{side}{k}" for k in range(1, SECTIONS + 1)]
        for k in range(SECTIONS + 1):
            node = nodes[k]
            half = 0.5 if k in (0, SECTIONS) else 1.0
            tag = f"{side}{k}"
            lines.append(f"C{tag} {node} 0 {half * ladder.capacitance * per_section:.6g}")
            for j, (resistance, capacitance) in enumerate(dielectric):
                lines.append(f"Rd{j}_{tag} {node} {tag}d{j} {resistance / half:.6g}")
                lines.append(f"Cd{j}_{tag} {tag}d{j} 0 {capacitance * half:.6g}")
            if k == SECTIONS:
                break
            lines.append(f"R{tag} {node} {tag}s0 {R_DC * per_section:.6g}")
            for j, (resistance, inductance) in enumerate(skin):
                lines.append(f"Rs{j}_{tag} {tag}s{j} {tag}s{j + 1} {resistance:.6g}")
                lines.append(f"Ls{j}_{tag} {tag}s{j} {tag}s{j + 1} {inductance:.6g}")
            lines.append(f"L{tag} {tag}s{len(skin)} {nodes[k + 1]} {ladder.inductance * per_section:.6g}")
        lines.append(f"T{side} {nodes[-1]} 0 {end} 0 Z0={Z_ODD:g} TD={T_LINE_DELAY:.6g} rel=10")
    lines += [".ends channel", ""]

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return ladder


def read_table(path, names):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) with the given columns."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"ngspice output {path} is missing")
    text = path.read_text().splitlines()
    if not text or text[0].split() != list(names):
        raise ValueError(f"{path}: expected columns {' '.join(names)}, got {text[:1]}")
    try:
        table = np.loadtxt(text[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: unreadable data ({error})") from None
    if table.shape[0] < 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: non-finite values")
    return table


def simulate(netlist, folder, stop=4e-9):
    """Run the netlist between 50 ohm per side: .ac SDD21 and, unless stop is None, the pulse response."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    flat = UI - PULSE_RISE
    transient = "" if stop is None else f"tran 1p {stop:g} 0 1p\nlet out = v(outp) - v(outn)\nwrdata tran.txt out\n"
    deck = f"""channel testbench
.include {Path(netlist).resolve()}
Vp sp 0 dc 0 ac 1 pulse(0 1 {PULSE_START:g} {PULSE_RISE:g} {PULSE_RISE:g} {flat:g} 1)
Vn sn 0 dc 0 ac 1 180 pulse(0 -1 {PULSE_START:g} {PULSE_RISE:g} {PULSE_RISE:g} {flat:g} 1)
Rsp sp inp {Z_ODD:g}
Rsn sn inn {Z_ODD:g}
Xchannel inp inn outp outn channel
Rlp outp 0 {Z_ODD:g}
Rln outn 0 {Z_ODD:g}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10meg 8g
let out = v(outp) - v(outn)
wrdata ac.txt out
{transient}.endc
.end
"""
    for name in ("ac.txt", "tran.txt"):
        (folder / name).unlink(missing_ok=True)
    (folder / "bench.cir").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "bench.cir"], cwd=folder, capture_output=True, text=True)
    (folder / "bench.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice failed ({run.returncode}), see {folder / 'bench.log'}")

    # Sources give 2 V open circuit differential, so 1 V incident and SDD21 = out.
    ac = read_table(folder / "ac.txt", ["frequency", "out", "out"])
    if stop is None:
        return (ac[:, 0], ac[:, 1] + 1j * ac[:, 2]), None
    tran = read_table(folder / "tran.txt", ["time", "out"])
    return (ac[:, 0], ac[:, 1] + 1j * ac[:, 2]), (tran[:, 0], tran[:, 1])


def pulse_response(transfer, span=16e-9, step=1e-12, fmax=50e9):
    """Response of transfer(f) to the bench's 1 V pulse (width UI at 50 %), by inverse FFT."""
    count = int(round(span / step))
    f = np.fft.rfftfreq(count, step)
    band = f <= fmax
    h = np.zeros(len(f), dtype=complex)
    h[band] = transfer(f[band])
    if not np.all(np.isfinite(h)):
        raise ValueError("transfer function is not finite")

    centre = PULSE_START + PULSE_RISE / 2 + UI / 2
    pulse = UI * np.sinc(f * UI) * np.sinc(f * PULSE_RISE) * np.exp(-2j * np.pi * f * centre)
    return np.arange(count) * step, np.fft.irfft(pulse * h, count) / step


def cursors(t, v, count=2):
    """Time of the peak, and the main cursor followed by count post-cursors one UI apart."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or len(t) < 3:
        raise ValueError("time and signal must be equal 1-D arrays")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("signal is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must increase")
    peak = t[np.argmax(v)]
    times = peak + UI * np.arange(count + 1)
    if times[-1] > t[-1]:
        raise ValueError(f"signal ends before post-cursor {count}")
    return peak, np.interp(times, t, v)


def plot(path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with tempfile.TemporaryDirectory() as folder:
        netlist = Path(folder) / "channel.spice"
        write_spice(netlist)
        (f_spice, s_spice), _ = simulate(netlist, folder, stop=None)
    f = np.logspace(7, np.log10(8e9), 400)
    loss_db = 20 * np.log10(np.abs(sdd21(f)))
    nyquist_db = 20 * np.log10(np.abs(sdd21([NYQUIST])[0]))

    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    axes.semilogx(f / 1e9, loss_db, label="scikit-rf line")
    axes.semilogx(f_spice / 1e9, 20 * np.log10(np.abs(s_spice)), "--", label="ngspice ladder and T line (.ac)")
    axes.plot(NYQUIST / 1e9, nyquist_db, "o", color="black")
    axes.annotate(f"{nyquist_db:.1f} dB at {NYQUIST / 1e9:g} GHz", (NYQUIST / 1e9, nyquist_db),
                  xytext=(10, 10), textcoords="offset points")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(0.01, 8)
    ticks = [0.01, 0.03, 0.1, 0.3, 1, 2, 4, 8]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spice", type=Path, help="write the ngspice subcircuit here")
    parser.add_argument("--plot", type=Path, help="write the SDD21 plot here")
    arguments = parser.parse_args()
    if not (arguments.spice or arguments.plot):
        parser.error("nothing to do: give --spice or --plot")
    if arguments.spice:
        write_spice(arguments.spice)
    if arguments.plot:
        plot(arguments.plot)


if __name__ == "__main__":
    main()
