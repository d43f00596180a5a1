#!/usr/bin/env python3

import argparse
import dataclasses
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

TOP_BIT = 4
MID_CODE = 1 << TOP_BIT
LAST_CODE = (1 << (TOP_BIT + 1)) - 1

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
ERROR_LINE = re.compile(
    r"^\s*(?:Error|ERROR|Fatal|FATAL)\b|error:|no such vector|simulation\(s\) aborted|interrupted due to error|"
    r"failed!|Undefined parameter|Unable to open|no such command|is not a valid|Too (?:few|many) parameters|"
    r"circuit not parsed|(?i:timestep too small|segmentation fault|core dumped)")


class TrimError(Exception):
    pass


@dataclasses.dataclass
class Result:
    low: int
    code: int
    offsets: dict

    @property
    def high(self):
        return self.low + 1 if self.low < LAST_CODE else None


def search(offset_mv):
    offsets = {}

    def trial(code):
        if code not in offsets:
            value = float(offset_mv(code))
            if not math.isfinite(value):
                raise TrimError(f"offset at code {code} is {value}")
            offsets[code] = value
        return offsets[code]

    # successive approximation from the msb
    low = 0
    for bit in range(TOP_BIT, -1, -1):
        candidate = low + (1 << bit)
        if trial(candidate) <= 0:
            low = candidate

    # last code against its upper neighbour
    code = low
    if low < LAST_CODE and abs(trial(low + 1)) < abs(trial(low)):
        code = low + 1
    return Result(low, code, offsets)


def offset_mv(held, sampled):
    # the macro has a gain of one, so no capacitor ratio enters here
    return (held - sampled) * 1000.0


class Session:
    def __init__(self, deck, folder, transient=None, log_name="trim.log"):
        if shutil.which("stdbuf") is None or shutil.which("ngspice") is None:
            raise TrimError("stdbuf and ngspice must both be on PATH")
        self.transient = transient or "run"
        self.count = 0
        self.log = open(Path(folder) / log_name, "w")

        # stdout must be line-buffered, otherwise the sync markers stay in ngspice's pipe buffer
        self.process = subprocess.Popen(
            ["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
        try:
            self.command()
        except TrimError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except (BrokenPipeError, OSError):
                pass
            self.log.write(self.process.stdout.read())
            self.process.wait()
        self.log.close()

    def command(self, *lines):
        self.count += 1
        marker = f"trim-sync-{self.count}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {marker}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            raise TrimError(f"ngspice ended before '{'; '.join(lines)}' (exit {self.process.wait()})") from None

        # ngspice echoes each command after its prompt, so only a bare marker line ends the reply
        received = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(received))
                raise TrimError(f"ngspice ended during '{'; '.join(lines) or 'loading'}' (exit {self.process.wait()}): "
                                + " | ".join(text.strip() for text in received[-3:]))
            if line.strip().endswith(marker) and "echo" not in line:
                break
            received.append(line)
        text = "".join(received)
        self.log.write(text)
        self.log.flush()

        errors = [line.strip() for line in received if ERROR_LINE.search(line)]
        if errors:
            raise TrimError(f"ngspice reported during '{'; '.join(lines) or 'loading'}': " + " | ".join(errors[:3]))
        return text

    def run(self, code):
        self.command(f"alterparam code={code}", "reset", self.transient)

    def find(self, expression, time):
        name = f"trim_value_{self.count + 1}"
        text = self.command(f"let {name}_wave = {expression}", f"meas tran {name} find {name}_wave at={time}")
        match = re.search(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
        if not match:
            raise TrimError(f"no value for {expression} at {time}")
        return float(match[1])

    def clear(self):
        self.command("destroy all")


def session_offset(session, options):
    def measure(code):
        session.run(code)
        held = session.find(options.out, options.hold_at)
        sampled = session.find(options.input, options.sample_at)
        session.clear()
        return offset_mv(held, sampled)
    return measure


def required(name, kind):
    value = os.environ.get(name, "")
    if not value:
        raise TrimError(f"{name} is not set")
    path = Path(value)
    if (kind == "file" and not path.is_file()) or (kind == "folder" and not path.is_dir()):
        raise TrimError(f"{name} names no {kind}: {value}")
    return path.resolve()


def write_deck(folder, header, netlist, body):
    deck = folder / "trim.sp"
    deck.write_text(f"* hamsa offset trim search\n.include \"{header}\"\n.include \"{netlist}\"\n.include \"{body}\"\n.end\n")
    return deck


def report(result):
    lines = [
        f"offset_before_mv = {result.offsets[MID_CODE]:.6g}",
        f"offset_after_mv = {abs(result.offsets[result.code]):.6g}",
        f"trim_code = {result.code}",
        f"residual_low_mv = {result.offsets[result.low]:.6g}",
    ]
    if result.high is not None:
        lines.append(f"residual_high_mv = {result.offsets[result.high]:.6g}")
    lines.append(f"trials = {len(result.offsets)}")
    return "\n".join(lines)


def arguments(argv):
    time = re.compile(rf"{NUMBER}[a-zA-Z]*")

    def spice_time(text):
        if not time.fullmatch(text):
            raise argparse.ArgumentTypeError(f"'{text}' is not a time")
        return text

    parser = argparse.ArgumentParser(description="Offset trim search on one mismatch sample.")
    parser.add_argument("--body", default="benches/trim_body.sp")
    parser.add_argument("--hold-at", default="97n", type=spice_time)
    parser.add_argument("--sample-at", default="72n", type=spice_time)
    parser.add_argument("--out", default="v(voutp)-v(voutn)")
    parser.add_argument("--in", dest="input", default="v(inp)-v(inn)")
    parser.add_argument("--tran", help="transient command in place of the body's own .tran (run)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        header = required("SIGNOFF_HEADER", "file")
        netlist = required("SIGNOFF_NETLIST", "file")
        folder = required("SIGNOFF_DIR", "folder")
        init = required("SPICE_USERINIT_DIR", "folder")
        if not (init / ".spiceinit").is_file():
            raise TrimError(f"SPICE_USERINIT_DIR holds no .spiceinit: {init}")
        body = Path(options.body).resolve()
        if not body.is_file():
            raise TrimError(f"no body file {options.body}")

        deck = write_deck(folder, header, netlist, body)
        with Session(deck, folder, options.tran) as session:
            result = search(session_offset(session, options))
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
