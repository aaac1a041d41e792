"""Plot of the model's voltage bathtub at each corner, with the points of a margin scan over it."""

import argparse
import csv
import math
import sys

import numpy as np

FLOOR = 1e-18
SCAN_HEADER = ["threshold_mv", "errors", "compared_bits"]
BATHTUB_KEYS = ("corner", "threshold_mv", "phase_ps", "noise_rms_mv", "jitter_rms_ps",
                "margin_upper_mv", "margin_lower_mv", "points")
# zero errors in N bits puts the rate under 3/N at 95 % confidence
BOUND_ERRORS = 3.0


class BathtubError(ValueError):
    pass


def read_bathtub(path):
    """A bathtub written by model.stateye.write_bathtub: (header dict, offset mV, error rate)."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BathtubError(f"cannot read bathtub {path}: {error}") from error
    if not lines or not lines[0].startswith("#"):
        raise BathtubError(f"{path}: first line must name the command that made the file")
    header = {"source": lines[0][1:].strip()}
    rows = []
    for number, line in enumerate(lines[1:], 2):
        text = line.strip()
        if text.startswith("#"):
            key, equals, value = text[1:].partition("=")
            if equals:
                header[key.strip()] = value.strip()
            continue
        fields = text.split()
        try:
            offset, rate = (float(field) for field in fields)
        except ValueError:
            raise BathtubError(f"{path}:{number}: expected offset and error rate, got {text!r}") from None
        if not (math.isfinite(offset) and math.isfinite(rate) and 0 <= rate <= 1):
            raise BathtubError(f"{path}:{number}: {text!r} is not an offset and a rate from 0 to 1")
        rows.append((offset, rate))
    missing = [key for key in BATHTUB_KEYS if key not in header]
    if missing:
        raise BathtubError(f"{path}: header lacks {', '.join(missing)}")
    try:
        numbers = {key: float(header[key]) for key in BATHTUB_KEYS if key != "corner"}
    except ValueError:
        raise BathtubError(f"{path}: header value is not a number") from None
    if len(rows) != int(numbers["points"]) or len(rows) < 2:
        raise BathtubError(f"{path}: {len(rows)} points where the header gives {header['points']} "
                           "(truncated?)")
    header.update(numbers)
    table = np.array(rows)
    if not np.all(np.diff(table[:, 0]) > 0):
        raise BathtubError(f"{path}: offsets do not increase")
    return header, table[:, 0], table[:, 1]


def read_scan(path):
    """Margin-scan points: (generator line, threshold shift mV, errors, compared bits)."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise BathtubError(f"cannot read scan points {path}: {error}") from error
    if len(lines) < 2 or not lines[0].startswith("#"):
        raise BathtubError(f"{path}: a comment line naming the generator must come first")
    reader = csv.reader(lines[1:])
    if next(reader) != SCAN_HEADER:
        raise BathtubError(f"{path}: columns must be {','.join(SCAN_HEADER)}")
    shifts, errors, bits = [], [], []
    for number, row in enumerate(reader, 3):
        try:
            shift, error_count, bit_count = float(row[0]), int(row[1]), int(row[2])
        except (ValueError, IndexError):
            raise BathtubError(f"{path}:{number}: expected a shift and two counts, got {row!r}") from None
        if len(row) != 3 or not math.isfinite(shift) or not 0 <= error_count <= bit_count or bit_count < 1:
            raise BathtubError(f"{path}:{number}: {row!r} needs 0 <= errors <= compared bits, bits >= 1")
        shifts.append(shift)
        errors.append(error_count)
        bits.append(bit_count)
    if not shifts:
        raise BathtubError(f"{path}: no scan points")
    return lines[0][1:].strip(), np.array(shifts), np.array(errors), np.array(bits)


def scan_points(errors, bits, floor=FLOOR):
    """Error rate of each point; an error-free point sits at the floor and is flagged a bound."""
    errors = np.asarray(errors, dtype=float)
    bits = np.asarray(bits, dtype=float)
    bound = errors == 0
    return np.where(bound, floor, errors / bits), bound


def plot(bathtubs, output, scan=None, floor=FLOOR):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7.5, 4.6))
    for header, offset_mv, ber in bathtubs:
        label = (f"{header['corner']}: {header['noise_rms_mv']:.2f} mV, "
                 f"{header['jitter_rms_ps']:.2f} ps rms; margin "
                 f"{min(header['margin_upper_mv'], header['margin_lower_mv']):.0f} mV")
        axes.semilogy(offset_mv, np.maximum(ber, floor), label=label)
    axes.axhline(1e-12, color="0.5", linestyle="--", linewidth=0.8)
    axes.text(axes.get_xlim()[0], 1e-12, " 1e-12", va="bottom", color="0.4", fontsize=8)

    if scan is not None:
        generator, shifts, errors, bits = scan
        rates, bound = scan_points(errors, bits, floor)
        axes.semilogy(shifts[~bound], rates[~bound], "o", color="k", label="scan, errors counted")
        if bound.any():
            axes.semilogy(shifts[bound], rates[bound], "v", color="k", markerfacecolor="none",
                          clip_on=False, label=f"scan, error-free, at the floor (a bound: under "
                          f"{BOUND_ERRORS:g}/bits at 95 %)")

    axes.set_ylim(floor, 1.0)
    axes.set_xlabel("decision threshold from the one in use (mV differential at the latch inputs)")
    axes.set_ylabel("bit error rate (model, an estimate)")
    axes.grid(True, which="major", linewidth=0.4)
    axes.legend(fontsize=7, loc="center")
    figure.tight_layout()
    figure.savefig(output, dpi=110)
    plt.close(figure)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bathtubs", nargs="+", help="bathtub files from the model bench (bathtub.txt)")
    parser.add_argument("--output", required=True, help="PNG to write")
    parser.add_argument("--scan",
                        help="margin-scan points (threshold_mv,errors,compared_bits) to draw over it")
    args = parser.parse_args(argv)
    try:
        bathtubs = [read_bathtub(path) for path in args.bathtubs]
        scan = read_scan(args.scan) if args.scan else None
    except BathtubError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1
    plot(bathtubs, args.output, scan)
    for header, _, _ in bathtubs:
        print(f"bathtub: {header['corner']} from {header['source']}")
    if scan is not None:
        print(f"bathtub: scan points from {scan[0]}")
    print(f"bathtub: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
