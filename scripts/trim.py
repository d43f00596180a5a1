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
# gmin and source stepping failed, so the run starts from a transient that may leave a latch undecided
FALLBACK_LINE = re.compile(r"(?i)transient op")
TEMP_LINE = re.compile(r"(?im)^[ \t]*\.temp\b.*$")
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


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


def seconds(text):
    match = re.fullmatch(rf"({NUMBER})([fpnum]?)s?", text.strip().lower())
    if not match:
        raise TrimError(f"'{text}' is not a time")
    return float(match[1]) * UNITS[match[2]]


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

        check_reply(received, "; ".join(lines) or "loading")
        return text

    def run(self, code, transient=None):
        self.command(f"alterparam code={code}", "reset", transient or self.transient)

    def find(self, expression, time):
        name = f"trim_value_{self.count + 1}"
        text = self.command(f"let {name}_wave = {expression}", f"meas tran {name} find {name}_wave at={time}")
        match = re.search(rf"(?m)^\s*{name}\s*=\s*({NUMBER})\s*$", text)
        if not match:
            raise TrimError(f"no value for {expression} at {time}")
        return float(match[1])

    def clear(self):
        self.command("destroy all")


def check_reply(lines, what):
    fallback = [line.strip() for line in lines if FALLBACK_LINE.search(line)]
    if fallback:
        raise TrimError(f"operating point through the transient fallback during '{what}': {fallback[0]}")
    errors = [line.strip() for line in lines if ERROR_LINE.search(line)]
    if errors:
        raise TrimError(f"ngspice reported during '{what}': " + " | ".join(errors[:3]))


def read_offset(session, options, later=0.0):
    held = session.find(options.out, f"{seconds(options.hold_at) + later:.9g}")
    sampled = session.find(options.input, f"{seconds(options.sample_at) + later:.9g}")
    return offset_mv(held, sampled)


def session_offset(session, options):
    def measure(code):
        session.run(code)
        offset = read_offset(session, options)
        session.clear()
        return offset
    return measure


def read_drift(session, options, code):
    # one period longer, then the same reading a period later
    session.run(code, options.later)
    first = read_offset(session, options)
    second = read_offset(session, options, seconds(options.period))
    session.clear()
    return second - first


def header_at(text, temperature):
    if len(TEMP_LINE.findall(text)) != 1:
        raise TrimError("the header must hold exactly one .temp line")
    return TEMP_LINE.sub(f".temp {temperature:g}", text)


def held_at(temperature, code, header, netlist, body, folder, options):
    # same seed line, so the same die; only the temperature differs
    name = f"{temperature:g}".replace("-", "m")
    copy = folder / f"header_{name}.spice"
    copy.write_text(header_at(header.read_text(), temperature))
    deck = write_deck(folder, copy, netlist, body, f"trim_{name}.sp")
    with Session(deck, folder, options.tran, f"trim_{name}.log") as session:
        return session_offset(session, options)(code)


def required(name, kind):
    value = os.environ.get(name, "")
    if not value:
        raise TrimError(f"{name} is not set")
    path = Path(value)
    if (kind == "file" and not path.is_file()) or (kind == "folder" and not path.is_dir()):
        raise TrimError(f"{name} names no {kind}: {value}")
    return path.resolve()


def write_deck(folder, header, netlist, body, name="trim.sp"):
    deck = folder / name
    deck.write_text(f"* hamsa offset trim search\n.include \"{header}\"\n.include \"{netlist}\"\n.include \"{body}\"\n.end\n")
    return deck


def report(result, extra=()):
    lines = [
        f"offset_before_mv = {result.offsets[MID_CODE]:.6g}",
        f"offset_after_mv = {abs(result.offsets[result.code]):.6g}",
        f"trim_code = {result.code}",
        f"residual_low_mv = {result.offsets[result.low]:.6g}",
    ]
    if result.high is not None:
        lines.append(f"residual_high_mv = {result.offsets[result.high]:.6g}")
    lines.append(f"trials = {len(result.offsets)}")
    lines += [f"{name} = {value:.6g}" for name, value in extra]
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
    parser.add_argument("--later", default="tran 20p 150n", help="transient command for the reading a period later")
    parser.add_argument("--period", default="50n", type=spice_time)
    parser.add_argument("--cold", default=0.0, type=float)
    parser.add_argument("--hot", default=85.0, type=float)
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
            drift = read_drift(session, options, result.code)

        if not math.isfinite(drift):
            raise TrimError(f"read_drift_mv is {drift}")

        # the code found at the header's temperature, held cold and hot
        extra = [("read_drift_mv", drift)]
        for name, temperature in (("offset_cold_mv", options.cold), ("offset_hot_mv", options.hot)):
            value = held_at(temperature, result.code, header, netlist, body, folder, options)
            if not math.isfinite(value):
                raise TrimError(f"{name} is {value}")
            extra.append((name, value))
    except (TrimError, OSError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(report(result, extra))
    return 0


if __name__ == "__main__":
    sys.exit(main())
