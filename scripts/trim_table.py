#!/usr/bin/env python3

import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from trim import LAST_CODE, MID_CODE, NUMBER, TrimError, search  # noqa: E402

CODES = range(LAST_CODE + 1)
LINE = re.compile(rf"\s*(\d+)\s+(\d+)\s+({NUMBER}|[-+]?(?i:nan|inf))\s*")


class TableError(Exception):
    pass


def parse(text, name="table"):
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[-1].strip() != "done":
        raise TableError(f"{name} does not end with done")

    offsets = {}
    for number, line in enumerate(lines[:-1], 1):
        if not line.strip():
            continue
        match = LINE.fullmatch(line)
        if not match:
            raise TableError(f"{name} line {number} is not 'sample code held_minus_sampled_mv': {line.strip()[:80]}")
        sample, code, value = int(match[1]), int(match[2]), float(match[3])
        if code not in CODES:
            raise TableError(f"{name} line {number}: code {code} lies outside 0 to {LAST_CODE}")
        if not math.isfinite(value):
            raise TableError(f"{name} line {number}: sample {sample} code {code} is {value}")
        codes = offsets.setdefault(sample, {})
        if code in codes:
            raise TableError(f"{name} line {number}: sample {sample} has code {code} twice")
        codes[code] = value

    if not offsets:
        raise TableError(f"{name} holds no sample")
    for sample, codes in offsets.items():
        missing = [code for code in CODES if code not in codes]
        if missing:
            raise TableError(f"{name}: sample {sample} lacks code {missing[0]}"
                             + (f" and {len(missing) - 1} more" if len(missing) > 1 else ""))
    return offsets


def trim_samples(offsets):
    rows = []
    for sample in sorted(offsets):
        codes = offsets[sample]
        result = search(lambda code: codes[code])
        rows.append((sample, codes[MID_CODE], abs(result.offsets[result.code]), result.code, len(result.offsets)))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="Trim search over a table of offsets measured at every code.")
    parser.add_argument("table", help="lines 'sample code held_minus_sampled_mv', then done")
    options = parser.parse_args(argv)
    try:
        text = Path(options.table).read_text()
        rows = trim_samples(parse(text, options.table))
    except (TableError, TrimError, OSError, UnicodeDecodeError) as error:
        print(f"trim_table: {error}", file=sys.stderr)
        return 1

    for sample, before, after, code, trials in rows:
        print(f"{sample} {before:.6g} {after:.6g} {code} {trials}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
