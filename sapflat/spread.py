"""Breakpoint spread over mismatch samples."""

import argparse
import math
import pathlib
import re
import sys

FIGURES = ("cold_break_c", "hot_break_c")
LINE = re.compile(r"^(\w+) = (\S+)\s*$")


def read_figures(text, names=FIGURES):
    """Return the named figures that one sample's log printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise ValueError(f"{name} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} is not a number: {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is not finite: {value!r}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return found


def mean_sigma(values):
    """Return the mean and the sample standard deviation."""
    count = len(values)
    if count < 2:
        raise ValueError(f"{count} values give no standard deviation")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma


def spread(texts, names=FIGURES):
    """Return {name: (mean, sigma)} over the sample logs, failing on any bad sample."""
    samples = []
    for sample, text in texts.items():
        try:
            samples.append(read_figures(text, names))
        except ValueError as error:
            raise ValueError(f"sample {sample}: {error}") from None
    return {name: mean_sigma([figures[name] for figures in samples]) for name in names}


def sample_logs(run, corner, count):
    """Return each sample's log text from a signoff sim run of the breakpoints bench."""
    bench = pathlib.Path(run) / "spec" / "breakpoints"
    folders = sorted(bench.glob(f"{corner}_sample_*"))
    expected = {bench / f"{corner}_sample_{sample}" for sample in range(1, count + 1)}
    if set(folders) != expected:
        raise ValueError(f"{bench}: {len(folders)} sample folders, expected {count}")
    texts = {}
    for sample in range(1, count + 1):
        log = bench / f"{corner}_sample_{sample}" / "command.log"
        if not log.is_file():
            raise ValueError(f"sample {sample}: no {log}")
        texts[sample] = log.read_text()
    return texts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder given to signoff sim --out")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        texts = sample_logs(args.run, args.corner, args.samples)
        print(f"spread: read {len(texts)} samples at {args.corner} from {args.run}", flush=True)
        result = spread(texts)
    except (ValueError, OSError) as error:
        print(f"spread: error: {error}", file=sys.stderr)
        return 1
    for name, (mean, sigma) in result.items():
        print(f"{name}: mean {mean:.2f}, sigma {sigma:.2f} K over {args.samples} samples")
    return 0


if __name__ == "__main__":
    sys.exit(main())
