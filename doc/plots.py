#!/usr/bin/env python3
# ============================================================================
# plots.py  --  datasheet curves from recorded runs
# ============================================================================
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ilot import figures  # noqa: E402
from model import transfer  # noqa: E402

RUNS = Path("build/signoff")
OUT = Path("doc")
SIZE = (5.0, 3.2)
DPI = 100
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
VCTRL_MV = (350, 400, 450, 500, 550, 600, 650, 700, 750)


def save(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name, dpi=DPI)
    plt.close(figure)
    print(f"wrote {OUT / name}")


# ----------------------------------------------------------------------------
# Band tuning curves
# ----------------------------------------------------------------------------

def band_tuning(folder):
    runs = sorted(Path(folder).glob("spec/vco_tune/*_band_*/run.log"))
    if len(runs) != 8:
        raise figures.FigureError(f"{folder}: {len(runs)} band runs, 8 expected (make tuning)")
    figure, axes = plt.subplots(figsize=SIZE)
    for run in runs:
        code = int(float(run.parent.name.split("_band_")[1]))
        found = figures.read(run)
        frequency = figures.need(found, [f"f_ghz_{mv}" for mv in VCTRL_MV], str(run))
        axes.plot([mv / 1e3 for mv in VCTRL_MV], frequency, marker=".", label=str(code))
    axes.axhline(1.25, color="black", linewidth=0.8, linestyle="--")
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("RCLK (GHz)")
    axes.set_title("Ring frequency per band code, tt, schematic", fontsize=9)
    axes.legend(title="BAND", fontsize=7, title_fontsize=7, ncol=2)
    axes.grid(alpha=0.3)
    save(figure, "band_tuning.png")


# ----------------------------------------------------------------------------
# Jitter transfer
# ----------------------------------------------------------------------------

LOOP_FIGURES = ("kpd_ua_per_rad", "kvco_ghz_per_v", "r_kohm", "c1_pf", "c2_pf", "pin_max_pf")


def jitter_transfer(folder_of):
    frequency = np.logspace(5, 8.5, 400)
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        log = Path(folder_of(corner)) / "spec" / "jitter" / corner / "command.log"
        found = figures.read(log)
        kpd, kvco, r, c1, c2, c_pin = figures.need(found, LOOP_FIGURES, str(log))
        loop = transfer.Loop(kpd * 1e-6, kvco * 1e9, r * 1e3, c1 * 1e-12, c2 * 1e-12, c_pin * 1e-12)
        axes.semilogx(frequency, loop.gain_db(frequency), label=corner)
    axes.axhline(1.0, color="black", linewidth=0.8, linestyle="--")
    axes.axhline(-3.0, color="black", linewidth=0.8, linestyle=":")
    axes.set_ylim(-12, 3)
    axes.set_xlabel("Jitter frequency (Hz)")
    axes.set_ylabel("|H| (dB)")
    axes.set_title("Jitter transfer, model, 4 pF on VCTRL", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, which="both")
    save(figure, "jitter_transfer.png")


# ----------------------------------------------------------------------------
# Charge per transition and trimmed offsets
# ----------------------------------------------------------------------------

def charge_per_transition(folder_of):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = Path(folder_of(corner)) / "spec" / "trim" / corner / "slip_trim.csv"
        theta, charge = figures.read_columns(table, ["theta_ui", "charge_fc"])
        order = np.argsort(theta)
        axes.plot(np.asarray(theta)[order], np.asarray(charge)[order], marker=".", markersize=3,
                  linewidth=0.6, label=corner)
    axes.axhline(0.0, color="black", linewidth=0.8)
    axes.set_xlim(0, 1)
    axes.set_xlabel("Clock delay after the data crossing (UI)")
    axes.set_ylabel("q per transition (fC)")
    axes.set_title("q(theta) at code 16, each corner's trim condition, 1% slip\n"
                   "schematic detector, extracted pump, make trim-sweep", fontsize=8)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    save(figure, "q_theta.png")


def trimmed_offsets(folder_of):
    figure, axes = plt.subplots(figsize=SIZE)
    for position, corner in enumerate(CORNERS):
        logs = sorted(Path(folder_of(corner)).glob(f"spec/trim/{corner}_sample_*/command.log"))
        if len(logs) != 10:
            raise figures.FigureError(f"{folder_of(corner)}: {len(logs)} samples, 10 expected (make trim-sweep)")

        # A sample whose bench stopped is a recorded failure, counted under its corner
        failed = [log for log in logs if "trim bench failed" in log.read_text(errors="replace")]
        if failed:
            axes.text(position, 0.03, f"{len(failed)} failed", transform=axes.get_xaxis_transform(),
                      ha="center", fontsize=7, color="tab:red")
        for log in logs:
            if log in failed:
                continue
            untrimmed, trimmed = figures.need(figures.read(log), ["spo_untrimmed_ui", "spo_trimmed_ui"], str(log))
            axes.plot([position - 0.12], [untrimmed], "o", color="tab:gray", markersize=4, fillstyle="none")
            axes.plot([position + 0.12], [trimmed], "o", color="tab:blue", markersize=4)
    axes.plot([], [], "o", color="tab:gray", fillstyle="none", label="code 16")
    axes.plot([], [], "o", color="tab:blue", label="trimmed")
    for limit in (-0.03, 0.03):
        axes.axhline(limit, color="black", linewidth=0.8, linestyle="--")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("Static phase offset (UI)")
    axes.set_title("Offset per corner and sample, model, make trim-sweep", fontsize=9)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3, axis="y")
    save(figure, "spo_trim.png")


def main():
    band_tuning(RUNS / "tuning_tt")
    jitter_transfer(lambda corner: RUNS / f"jitter_{corner}")
    charge_per_transition(lambda corner: RUNS / f"trim_sweep_{corner}")
    trimmed_offsets(lambda corner: RUNS / f"trim_sweep_{corner}")


if __name__ == "__main__":
    try:
        main()
    except figures.FigureError as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
