"""Datasheet plots from the figures of a sign-off run.

    python doc/plots.py collect LABEL build/signoff/cunpixrow > doc/plots/figures.txt
    python doc/plots.py plot doc/plots/figures.txt doc

collect reads the logs that signoff leaves for each bench and corner; plot draws the PNGs
from the collected file alone, so the plots can be redrawn without the run.
"""

import glob
import os
import re
import sys

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")

WANTED = {
    "packet": re.compile(r"^q[0-7]_fc$"),
    "conversion": re.compile(r"^(iph[0-9]+|count[0-9]+|packet_fc|fit_error_counts)$"),
    "latch": re.compile(r"^(delay_ns|delay_ns_od[0-9]+)$"),
    "wakeup": re.compile(r"^(first_valid_cycles|release_ns)$"),
}

CORNERS = ["tt", "ss", "ff"]


def collect(label, folder):
    lines = [f"# figures of {label}, collected by doc/plots.py collect; do not edit by hand"]
    for bench, wanted in WANTED.items():
        runs = sorted(glob.glob(os.path.join(folder, "spec", bench, "*")))
        if not runs:
            sys.exit(f"collect: no runs of {bench} under {folder}")
        for run in runs:
            corner = os.path.basename(run)
            found = 0
            for log in ("run.log", "post.log"):
                path = os.path.join(run, log)
                if not os.path.isfile(path):
                    continue
                with open(path) as handle:
                    for line in handle:
                        match = FIGURE.match(line)
                        if match and wanted.match(match.group(1)):
                            lines.append(f"{bench} {corner} {match.group(1)} {float(match.group(2)):.6g}")
                            found += 1
            if not found:
                lines.append(f"# {bench} at {corner} printed no figure")
    print("\n".join(lines))


def read(path):
    label = None
    figures = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if line.startswith("#"):
                label = label or line[2:].split(",")[0].replace("figures of ", "")
                continue
            fields = line.split()
            if len(fields) != 4:
                sys.exit(f"{path}:{number}: expected bench corner name value")
            bench, corner, name, value = fields
            figures[(bench, corner, name)] = float(value)
    if not figures or label is None:
        sys.exit(f"{path}: no figures or no run named")
    return label, figures


def need(figures, key):
    if key not in figures:
        sys.exit("plot: missing figure " + " ".join(key))
    return figures[key]


def save(plt, figure, note, path):
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)


def plot(path, out):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    label, figures = read(path)
    note = f"{label}, schematic and extracted as in the datasheet"

    # packet against gain
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    for corner, marker in zip(CORNERS, "os^"):
        charges = [need(figures, ("packet", corner, f"q{gain}_fc")) for gain in range(8)]
        axes.semilogy(range(8), charges, marker=marker, label=corner)
    axes.set_xlabel("gain")
    axes.set_ylabel("packet with pd at vthr (fC)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    axes.set_title("packet bench", fontsize=9)
    save(plt, figure, note, os.path.join(out, "packet_gain.png"))

    # counts against light
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    light = [need(figures, ("conversion", "tt", f"iph{pixel}")) * 1e9 for pixel in range(16)]
    counts = [need(figures, ("conversion", "tt", f"count{pixel}")) for pixel in range(16)]
    axes.plot(light, counts, "o")
    for pixel, (x, y) in enumerate(zip(light, counts)):
        axes.annotate(str(pixel), (x, y), fontsize=6, xytext=(3, -8), textcoords="offset points")
    axes.set_xlabel("photocurrent (nA)")
    axes.set_ylabel("count (ones less a half, OSR 32)")
    axes.grid(True, alpha=0.3)
    error = need(figures, ("conversion", "tt", "fit_error_counts"))
    axes.set_title(f"conversion bench, gain 0, tt, fit error {error:.2f} counts", fontsize=9)
    save(plt, figure, note, os.path.join(out, "conversion.png"))

    # latch delay against overdrive
    figure, axes = plt.subplots(figsize=(5, 3.6), dpi=110)
    points = sorted(
        (int(name[len("delay_ns_od"):]), value)
        for (bench, corner, name), value in figures.items()
        if bench == "latch" and corner == "ss" and name.startswith("delay_ns_od")
    )
    points.append((5, need(figures, ("latch", "ss", "delay_ns"))))
    points.sort()
    if len(points) < 3:
        sys.exit("plot: too few latch delays at ss")
    axes.semilogx([p[0] for p in points], [p[1] for p in points], "o-")
    axes.set_xticks([p[0] for p in points], [str(p[0]) for p in points])
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.axhline(2.5, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("lclk to q (ns)")
    axes.grid(True, which="both", alpha=0.3)
    axes.set_title("latch bench, ss, extracted latch and pixel row", fontsize=9)
    save(plt, figure, note, os.path.join(out, "latch_overdrive.png"))

    # wake-up sequence, in slots from the edge that first acts on the release; the edges are
    # the sequencer's schedule (WAKE_SLOTS = 48), as the datasheet's table of enables gives it
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=110)
    lanes = [
        ("analog_enable", [(0, 1)]),
        ("phase_enable", [(1.5, 1)]),
        ("rst, all pixels", [(2, 1), (50, 0)]),
        ("lclk_enable", [(50, 1)]),
        ("bit_valid", [(67, 1)]),
    ]
    end = 90
    bases = []
    for row, (name, edges) in enumerate(lanes):
        base = (len(lanes) - 1 - row) * 1.5
        bases.append(base + 0.4)
        times, levels, level = [-5], [0], 0
        for time, new in edges:
            times += [time, time]
            levels += [level, new]
            level = new
        times.append(end)
        levels.append(level)
        axes.plot(times, [base + 0.8 * v for v in levels], color="black", linewidth=1)
    axes.set_yticks(bases, [name for name, _ in lanes], fontsize=7)
    for corner, style in zip(CORNERS, (":", "--", "-.")):
        key = ("wakeup", corner, "first_valid_cycles")
        if key in figures:
            axes.axvline(16 * figures[key], linestyle=style, linewidth=1,
                         label=f"first valid decision from release, {corner}")
    axes.set_xlim(-5, end)
    axes.set_ylim(-0.3, len(lanes) * 1.5 + 0.9)
    axes.legend(fontsize=6, loc="upper left", ncol=3)
    axes.set_xlabel("slots of 20 ns")
    axes.set_title("wake-up: sequencer enables and the wakeup bench's first valid decision", fontsize=9)
    save(plt, figure, note, os.path.join(out, "wakeup.png"))


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "collect":
        collect(sys.argv[2], sys.argv[3])
    elif len(sys.argv) == 4 and sys.argv[1] == "plot":
        plot(sys.argv[2], sys.argv[3])
    else:
        sys.exit(__doc__)
