"""Datasheet curves from the decks of a sign-off run."""

import argparse
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ac  # noqa: E402
import bandpass  # noqa: E402
import spice  # noqa: E402

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt_027C_1v80", "ss_n40C_1v62", "ff_085C_1v98")


class PlotError(RuntimeError):
    pass


def log(text):
    print("datasheet_plots: " + text, file=sys.stderr, flush=True)


def deck(run, bench, corner, name="run.sp"):
    """Return the deck and folder that signoff ran for one bench and corner.

    A deck bench leaves run.sp; the ac bench's script leaves its whole deck,
    nodesets included, as ac.sp.
    """
    folder = Path(run) / "spec" / bench / corner
    path = folder / name
    if not path.is_file():
        raise PlotError(f"no deck {path}")
    return path.read_text(), folder


def insert_after(text, anchor, lines):
    """Insert lines after the first line of the deck that starts with anchor."""
    out, done = [], False
    for line in text.splitlines():
        out.append(line)
        if not done and line.strip().startswith(anchor):
            out.extend(lines)
            done = True
    if not done:
        raise PlotError(f"anchor '{anchor}' not found in the deck")
    return "\n".join(out) + "\n"


def run_deck(text, folder, name):
    """Run an edited copy of a deck in its own run folder and return the log."""
    path = folder / f"plot_{name}.sp"
    path.write_text(text)
    log(f"running {name} in {folder}")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0:
        raise PlotError(f"ngspice failed on {path}")
    return done.stdout


def table(path, columns):
    """Read a wrdata file with the given number of value columns."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns or len(data) < 10:
        raise PlotError(f"{path} has no {columns}-column data")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def responses(run, out):
    """Band-pass and low-pass responses at the three corners."""
    fig, axes = plt.subplots(2, 1, figsize=(6, 5.5), sharex=True)
    for corner in CORNERS:
        text, folder = deck(run, "ac", corner, "ac.sp")
        try:
            text = spice.cut_code_sweep(text)
        except spice.SpiceError as error:
            raise PlotError(f"{error} at {corner}")
        text = insert_after(text, "let hlp = ", ["wrdata response.txt hbp hlp"])
        run_deck(text, folder, "response")
        freq, (hbp, hlp) = table(folder / "response.txt", 2)
        axes[0].semilogx(freq, hbp, label=corner)
        axes[1].semilogx(freq, hlp, label=corner)
    axes[0].set_ylabel("band-pass (dB)")
    axes[1].set_ylabel("low-pass (dB)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.set_ylim(-40, 3)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=8)
    fig.suptitle("Responses at code 8, extracted FDCCII")
    fig.tight_layout()
    fig.savefig(out / "response.png", dpi=80)
    plt.close(fig)


def f0_codes(run, out):
    """Band-pass f0, the peak of |VBP/VIN|, against the trim code at the three corners, from the ac runs."""
    fig, axis = plt.subplots(figsize=(6, 3.5))
    for corner in CORNERS:
        folder = Path(run) / "spec" / "ac" / corner
        try:
            f0 = [bandpass.f0_khz(ac.response_file(folder, code)) for code in range(ac.CODES)]
        except bandpass.ResponseError as error:
            raise PlotError(f"{error} at {corner}")
        axis.plot(range(ac.CODES), f0, marker="o", label=corner)
    axis.axhspan(970, 1030, color="green", alpha=0.1)
    axis.set_xlabel("trim code")
    axis.set_ylabel("band-pass f0 (kHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "f0_code.png", dpi=80)
    plt.close(fig)


def wake(run, out):
    """Wake-up waveform with ready at typical."""
    text, folder = deck(run, "wake", "tt_027C_1v80")
    text = insert_after(text, "tran ", ["wrdata wake.txt v(enable) v(ready) v(vbp) v(vlp)"])
    run_deck(text, folder, "wake")
    time, (enable, ready, vbp, vlp) = table(folder / "wake.txt", 4)
    fig, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True, gridspec_kw={"height_ratios": [1, 2]})
    axes[0].plot(time * 1e6, enable, label="enable")
    axes[0].plot(time * 1e6, ready, label="ready")
    axes[0].set_ylabel("V")
    axes[0].legend(fontsize=8)
    axes[1].plot(time * 1e6, vbp, label="VBP")
    axes[1].plot(time * 1e6, vlp, label="VLP")
    axes[1].set_ylim(0.6, 1.2)
    axes[1].set_ylabel("V")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=8)
    for axis in axes:
        axis.grid(True, alpha=0.3)
    fig.suptitle("Wake-up at tt_027C_1v80, extracted FDCCII")
    fig.tight_layout()
    fig.savefig(out / "wake.png", dpi=80)
    plt.close(fig)


def spectrum(run, out):
    """Low-pass spectrum at 200 mVpp and 100 kHz at typical."""
    text, folder = deck(run, "thd", "tt_027C_1v80")
    text = insert_after(text, "tran ", ["linearize v(vlp)", "wrdata lp.txt v(vlp)"])
    run_deck(text, folder, "spectrum")
    time, (vlp,) = table(folder / "lp.txt", 1)
    keep = (time >= 10e-6) & (time < 30e-6)
    signal = vlp[keep] - np.mean(vlp[keep])
    # two whole periods, so every harmonic falls on a bin and no window is needed
    step = time[keep][1] - time[keep][0]
    amplitude = np.abs(np.fft.rfft(signal)) / (len(signal) / 2)
    freq = np.fft.rfftfreq(len(signal), step)
    fig, axis = plt.subplots(figsize=(6, 3.5))
    level = 20 * np.log10(np.maximum(amplitude, 1e-9) / 0.1)
    axis.vlines(freq / 1e3, -120, level)
    axis.plot(freq / 1e3, level, "o", markersize=3)
    axis.set_xlim(0, 600)
    axis.set_ylim(-120, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("dB against 100 mV")
    axis.grid(True, alpha=0.3)
    fig.suptitle("Low-pass spectrum, 200 mVpp at 100 kHz, tt_027C_1v80")
    fig.tight_layout()
    fig.savefig(out / "lp_spectrum.png", dpi=80)
    plt.close(fig)


PARTS = {"response": responses, "f0_code": f0_codes, "wake": wake, "spectrum": spectrum}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of a sign-off run, e.g. build/signoff/rudder_quad")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    parser.add_argument("--part", action="append", choices=sorted(PARTS),
                        help="make only these curves (default: all)")
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for part in args.part or sorted(PARTS):
            PARTS[part](args.run, out)
    except (PlotError, OSError, ValueError) as error:
        log("failed: %s" % error)
        return 1
    log("wrote the curves into %s" % out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
