#!/usr/bin/env python3
"""Histograms of the wire study: one picture a metric, from the JSON that cibank wires writes."""
import json
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SINK_METRICS = [
    ("elmore", "elmore_ps", "spice_delay_ps", "Elmore delay"),
    ("d2m", "d2m_ps", "spice_delay_ps", "D2M delay"),
    ("ramp", "ramp_ps", "spice_delay_ps", "ramp two-moment delay"),
    ("reduced", "reduced_ps", "spice_delay_ps", "reduced model delay"),
    ("slew_two_moment", "slew_two_moment_ps", "spice_slew_ps", "two-moment sink slew"),
    ("slew_elmore", "slew_elmore_ps", "spice_slew_ps", "Elmore sink slew"),
    ("slew_reduced", "slew_reduced_ps", "spice_slew_ps", "reduced model sink slew"),
]
PI_METRICS = [
    ("pi_delay", "pi_delay_ps", "full_delay_ps", "pi loss, driver delay"),
    ("pi_slew", "pi_slew_ps", "full_slew_ps", "pi loss, driver slew"),
]


def draw(name, title, errors, unit_label, folder):
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    axes.hist(errors, bins=40, color="#4a6fa5", edgecolor="white")
    # a log count keeps the few large misses of shielded sinks visible beside the many small errors
    axes.set_yscale("log")
    axes.set_xlabel(f"error against ngspice ({unit_label})")
    axes.set_ylabel("count")
    axes.set_title(f"{title}, {len(errors)} entries")
    figure.tight_layout()
    # no software tag, so that the picture depends on the data alone
    figure.savefig(folder / f"{name}.png", metadata={"Software": None})
    plt.close(figure)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: wire_histograms.py STUDY_JSON PICTURE_FOLDER")
    study = json.loads(pathlib.Path(sys.argv[1]).read_text())
    folder = pathlib.Path(sys.argv[2])
    folder.mkdir(parents=True, exist_ok=True)
    for name, model, reference, title in SINK_METRICS:
        errors = [(s[model] - s[reference]) / s[reference] * 100 for s in study["sinks"]]
        if not errors:
            sys.exit(f"no sinks in {sys.argv[1]}")
        draw(name, title, errors, "%", folder)
    for name, model, reference, title in PI_METRICS:
        errors = [(p[model] - p[reference]) / p[reference] * 100 for p in study["pi_losses"]]
        if not errors:
            sys.exit(f"no pi runs in {sys.argv[1]}")
        draw(name, title, errors, "%", folder)


if __name__ == "__main__":
    main()
