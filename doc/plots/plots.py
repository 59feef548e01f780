"""Datasheet plots from the long records in doc/records: python doc/plots/plots.py OUTPUT_FOLDER"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RECORDS = Path(__file__).resolve().parent.parent / "records"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


def table(name):
    """Rows of a record as dicts; the first line of every record is a comment."""
    path = RECORDS / name
    with path.open() as file:
        lines = [line for line in file if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise SystemExit(f"plots: {path} holds no rows")
    return rows


def number(row, key):
    try:
        return float(row[key])
    except (KeyError, ValueError):
        raise SystemExit(f"plots: no number for {key} in {row}")


def figure():
    fig, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.grid(True, which="both", alpha=0.3)
    return fig, axes


def response(output):
    rows = table("response.csv")
    figures = {row["corner"]: row for row in table("response_figures.csv")}
    fig, axes = figure()
    frequency = [number(row, "frequency_hz") / 1e6 for row in rows]
    for corner in CORNERS:
        code = figures[corner]["code"]
        axes.semilogx(frequency, [number(row, f"gain_db_{corner}") for row in rows],
                      label=f"{corner}, code {code}")
    axes.axvline(2.0, color="grey", linestyle=":")
    axes.axvline(4.0, color="grey", linestyle=":")
    axes.axhline(-40.0, color="grey", linestyle=":")
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("Response after trim, extracted op-amp (make record-response)", fontsize=10)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output / "response.png")


def response_10m(output):
    rows = table("response_10m.csv")
    figures = {row["corner"]: row for row in table("response_figures.csv")}
    fig, axes = figure()
    frequency = [number(row, "frequency_hz") / 1e6 for row in rows]
    for corner in CORNERS:
        code = figures[corner]["code"]
        axes.semilogx(frequency, [number(row, f"gain_db_{corner}") for row in rows],
                      label=f"{corner}, code {code}")
    axes.axvline(10.0, color="grey", linestyle=":")
    axes.axvline(20.0, color="grey", linestyle=":")
    axes.axhline(-40.0, color="grey", linestyle=":")
    axes.set_ylim(-90, 5)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_title("10 MHz mode with the 2 MHz trim code, extracted op-amp (make record-response)", fontsize=10)
    axes.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output / "response_10m.png")


def noise(output):
    rows = table("noise.csv")
    rows_10m = table("noise_10m.csv")
    fig, axes = figure()
    axes.loglog([number(row, "frequency_hz") for row in rows],
                [number(row, "density_nv_rthz") for row in rows], label="2 MHz mode")
    axes.loglog([number(row, "frequency_hz") for row in rows_10m],
                [number(row, "density_nv_rthz") for row in rows_10m], label="10 MHz mode")
    axes.legend(fontsize=8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("output noise (nV/rtHz)")
    axes.set_title("Differential output noise, tt, 85 C, code 14 (make record-noise)", fontsize=10)
    fig.tight_layout()
    fig.savefig(output / "noise.png")


def thd(output):
    amplitude = table("thd_amplitude.csv")
    frequency = table("thd_frequency.csv")
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100, sharey=True)
    left.plot([number(row, "amplitude_v") for row in amplitude],
              [number(row, "thd_db") for row in amplitude], "o-")
    left.set_xlabel("amplitude (V peak, differential)")
    left.set_ylabel("THD (dB)")
    left.set_title("500 kHz", fontsize=9)
    right.semilogx([number(row, "frequency_khz") for row in frequency],
                   [number(row, "thd_db") for row in frequency], "o-")
    right.set_xlabel("frequency (kHz)")
    right.set_title("0.3 V peak (0.6 V peak-to-peak)", fontsize=9)
    for axes in (left, right):
        axes.grid(True, which="both", alpha=0.3)
        axes.axhline(-60.0, color="grey", linestyle=":")
    fig.suptitle("THD at tt, code 14, extracted op-amp (make record-thd)", fontsize=10)
    fig.tight_layout()
    fig.savefig(output / "thd.png")


def trim(output):
    rows = table("trim_range.csv")
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.2), dpi=100)
    for corner in CORNERS:
        mine = [row for row in rows if row["corner"] == corner]
        left.plot([number(row, "code") for row in mine],
                  [number(row, "f3db_model_mhz") for row in mine], label=corner)
        counted = [row for row in mine if row["count_27c"]]
        right.plot([number(row, "f3db_model_mhz") for row in counted],
                   [number(row, "count_27c") for row in counted], "o-", label=corner)
    left.axhspan(1.84, 2.16, color="green", alpha=0.1)
    left.set_xlabel("trim code")
    left.set_ylabel("f3dB (MHz)")
    right.set_xlabel("f3dB at the corner (MHz)")
    right.set_ylabel("count at 27 C")
    for axes in (left, right):
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    fig.suptitle("Trim through the model (make record-trim-range)", fontsize=10)
    fig.tight_layout()
    fig.savefig(output / "trim.png")


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: python doc/plots/plots.py OUTPUT_FOLDER")
    output = Path(sys.argv[1])
    output.mkdir(parents=True, exist_ok=True)
    response(output)
    response_10m(output)
    noise(output)
    thd(output)
    trim(output)


if __name__ == "__main__":
    main()
