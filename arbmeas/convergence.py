"""Time-step convergence of the carrier transients: half-step decks, the ring's step check,
and the figures of each bench at its kept step against half of it."""

import argparse
import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from arbmeas.top import TopError, read_table, seen_frequency, tone_amplitude

TONE_HZ = 2.45e9
# the transient's window, after the ring has settled from the tone's start
WINDOW = (20e-9, 40e-9)
CODES = (2, 4)
STEPS_PS = (6, 12, 24, 48)

# The one line of each deck that sets its step, and the same line at half the step.
HALF_STEP = {
    "threshold": ("tran 1n 5430n 0 80p", "tran 1n 5430n 0 40p"),
    "no_tone": ("tran 1n 1140n 0 1n", "tran 1n 1140n 0 0.5n"),
    "compression": ("tran 2p 10n 4n 2p", "tran 1p 10n 4n 1p"),
    "switching": ("tran 5p 60n 0 5p", "tran 2.5p 60n 0 2.5p"),
}

FIGURE = re.compile(r"^(?P<name>[a-z_0-9]+) = (?P<value>\S+)$")


class ConvergenceError(ValueError):
    pass


# half-step decks

def half_step_deck(text, kept, half):
    """The deck with its step line halved; the line must stand exactly as often as the deck runs it."""
    lines = text.splitlines(keepends=True)
    found = [index for index, line in enumerate(lines) if line.strip() == kept]
    if not found:
        raise ConvergenceError(f"no line '{kept}' in the deck")
    for index in found:
        lines[index] = lines[index].replace(kept, half)
    return "".join(lines)


def write_decks(root, folder):
    """Half-step copies of the benches' decks, with their includes pointing back at ip/."""
    root = Path(root).resolve()
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for bench, (kept, half) in HALF_STEP.items():
        text = (root / "benches" / f"{bench}.sp").read_text()
        text = half_step_deck(text, kept, half).replace(".include ../ip/", f".include {root}/ip/")
        (folder / f"{bench}.sp").write_text(text)
        print(f"{folder / f'{bench}.sp'}: '{kept}' became '{half}'")


# the ring at fixed steps

def ring_rejection(folder):
    """Rejection in dB from the AC run and from each transient, by (code, step in ps, source)."""
    folder = Path(folder)
    result = {}
    for code in CODES:
        result[(code, 0, "ac")] = -20 * math.log10(2 * abs(ac_gain(folder / f"ring_step_ac_code{code}.txt")))
    sources = read_sources(folder / "ring_step_sources.txt")
    for code in CODES:
        for step in STEPS_PS:
            for kind in ("tone", "warped"):
                frequency = TONE_HZ if kind == "tone" else sources[(code, step)]
                table = read_table(folder / f"ring_step_code{code}_{step}ps_{kind}.txt")
                time = table["time"]
                rx = tone_amplitude(time, table["v(rx)"], *WINDOW, frequency)
                source = tone_amplitude(time, table["v(txs)"], *WINDOW, frequency)
                if rx <= 0 or source <= 0:
                    raise ConvergenceError(f"no tone in ring_step_code{code}_{step}ps_{kind}.txt")
                result[(code, step, kind)] = -20 * math.log10(2 * rx / source)
    return result


def ac_gain(path):
    """The one complex gain of an AC run at one frequency, as wrdata writes it."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ConvergenceError(f"cannot read {path}: {error}") from error
    if len(lines) != 2 or lines[0] != ["frequency", "gain", "gain"] or len(lines[1]) != 3:
        raise ConvergenceError(f"{path} should hold one frequency and its complex gain")
    try:
        real, imag = float(lines[1][1]), float(lines[1][2])
    except ValueError as error:
        raise ConvergenceError(f"{path}: {error}") from error
    return complex(real, imag)


def read_sources(path):
    """Pre-warped source frequency by (code, step in ps), as the deck echoed it."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise ConvergenceError(f"cannot read {path}: {error}") from error
    sources = {}
    for words in lines:
        if len(words) != 3:
            raise ConvergenceError(f"{path}: line {' '.join(words)!r} is not code, step and frequency")
        sources[(int(words[0]), int(words[1]))] = float(words[2])
    expected = {(code, step) for code in CODES for step in STEPS_PS}
    if set(sources) != expected:
        raise ConvergenceError(f"{path} names {sorted(sources)}, not every code and step once")
    for (code, step), frequency in sources.items():
        x = math.pi * TONE_HZ * step * 1e-12
        if abs(frequency / (math.atan(x) / (math.pi * step * 1e-12)) - 1) > 1e-4:
            raise ConvergenceError(f"{path}: source at {frequency:g} Hz for {step} ps is not pre-warped")
    return sources


def ring(folder):
    rejection = ring_rejection(folder)
    print("code  step  seen at    rejection as given  pre-warped   (AC at 2.45 GHz)")
    worst = {}
    for code in CODES:
        ac = rejection[(code, 0, "ac")]
        for step in STEPS_PS:
            given = rejection[(code, step, "tone")]
            warped = rejection[(code, step, "warped")]
            print(f"{code:4d}  {step:2d} ps  {seen_frequency(step * 1e-12) / 1e9:.4f} GHz  "
                  f"{given:8.2f} dB  {warped:8.2f} dB   ({ac:.2f} dB)")
            for kind, value in (("tone", given), ("warped", warped)):
                worst[(step, kind)] = max(worst.get((step, kind), 0.0), abs(value - rejection[(code, 6, "warped")]))
    for step in STEPS_PS:
        print(f"error_{step}ps_db = {worst[(step, 'tone')]:.4f}")
        print(f"warped_error_{step}ps_db = {worst[(step, 'warped')]:.4f}")


# figures at the kept step and at half of it

def read_figures(path):
    """name = value lines of a post's log or the top bench's command log."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ConvergenceError(f"cannot read {path}: {error}") from error
    figures = {}
    for line in lines:
        match = FIGURE.match(line.strip())
        if match:
            name = match["name"]
            # a figure printed more than once (the threshold's two tones) is numbered
            count = sum(1 for key in figures if key == name or key.startswith(name + "#"))
            if count:
                name = f"{name}#{count + 1}"
            try:
                figures[name] = float(match["value"])
            except ValueError as error:
                raise ConvergenceError(f"{path}: {line!r}: {error}") from error
    if not figures:
        raise ConvergenceError(f"{path} holds no figure")
    return figures


def read_decisions(path):
    """The decision lines of a log: the threshold's searches, the tone check, the top's firings."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ConvergenceError(f"cannot read {path}: {error}") from error
    keep = ("tone ", "firing ", "code ", "logic applied", "passing run", "memory:")
    decisions = [line.split(": latch inputs")[0] + (" " + line.split()[-1] if "latch inputs" in line else "")
                 for line in lines if line.startswith(keep) and "ANT to TX" not in line]
    return decisions


def margins(path):
    """The top's latch inputs before each firing, in mV."""
    found = re.findall(r"latch inputs ([-+]\d+\.\d+) mV", Path(path).read_text())
    return [float(value) for value in found]


def compare(kept, half, log):
    """Figures and decisions of one bench at both steps, and whether the half step moved either."""
    kept_log, half_log = Path(kept) / log, Path(half) / log
    kept_figures, half_figures = read_figures(kept_log), read_figures(half_log)
    if set(kept_figures) != set(half_figures):
        raise ConvergenceError(f"{kept_log} and {half_log} print different figures")
    same_decisions = read_decisions(kept_log) == read_decisions(half_log)
    rows = [(name, kept_figures[name], half_figures[name]) for name in kept_figures]
    return rows, same_decisions


def report(pairs):
    for bench, kept, half, log in pairs:
        rows, same = compare(kept, half, log)
        print(f"{bench} ({kept} against {half}): decisions {'the same' if same else 'DIFFER'} at the finer step")
        for name, at_kept, at_half in rows:
            print(f"  {name}: {at_kept:.4f} at the kept step, {at_half:.4f} at the finer step, "
                  f"moved {at_half - at_kept:+.4f}")
        if bench == "top":
            kept_margins = margins(Path(kept) / log)
            half_margins = margins(Path(half) / log)
            if len(kept_margins) == len(half_margins):
                moved = max(abs(a - b) for a, b in zip(kept_margins, half_margins))
                print(f"  latch inputs before a firing moved by at most {moved:.2f} mV")


# CPU of a command and its children

def timed(output, command):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    status = subprocess.run(command).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if status == 0:
        Path(output).write_text(f"{seconds:.1f}\n")
    print(f"{' '.join(command)}: {seconds / 60:.2f} CPU-minutes, exit {status}")
    return status


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="step", required=True)
    decks = commands.add_parser("decks", help="write the half-step decks")
    decks.add_argument("folder")
    ring_command = commands.add_parser("ring", help="post of the ring_step bench")
    ring_command.add_argument("folder", nargs="?", default=None)
    compare_command = commands.add_parser("report", help="BENCH KEPT HALF LOG, four words a bench")
    compare_command.add_argument("words", nargs="+")
    timed_command = commands.add_parser("timed", help="run a command and write its CPU seconds")
    timed_command.add_argument("output")
    timed_command.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    try:
        if args.step == "decks":
            write_decks(Path(__file__).resolve().parent.parent, args.folder)
        elif args.step == "ring":
            import os
            ring(args.folder or os.environ.get("SIGNOFF_DIR", "."))
        elif args.step == "report":
            if len(args.words) % 4:
                raise ConvergenceError("report takes four words a bench: BENCH KEPT HALF LOG")
            report([args.words[index:index + 4] for index in range(0, len(args.words), 4)])
        else:
            command = args.command[1:] if args.command[:1] == ["--"] else args.command
            return timed(args.output, command)
    except (ConvergenceError, TopError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
