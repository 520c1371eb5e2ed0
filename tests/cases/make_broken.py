"""Make the broken raw-file cases from the good ones written by make_raw.sp.

The tests call write_cases on a scratch folder; by hand, run
python3 tests/cases/make_broken.py FOLDER after make_raw.sp has run there.
Each case changes one thing, so each test failure points at one check.
"""

import struct
import sys
from pathlib import Path


def after(data, marker, start=0):
    """Offset just past the first `marker` at or after `start`."""
    at = data.index(marker, start)
    return at + len(marker)


def tran_payload(data):
    """Offset of the Transient Analysis data, just after its Binary:/Values: line."""
    header = data.index(b"Plotname: Transient Analysis")
    marker = b"Binary:\n" if b"Binary:" in data else b"Values:\n"
    return after(data, marker, header)


def truncated_binary(data):
    # Half of the 90-point, 3-vector transient payload (90 * 3 * 8 bytes).
    return data[:tran_payload(data) + 90 * 3 * 8 // 2]


def truncated_ascii(data):
    # Cut in the middle of a value line, 100 lines into the transient values.
    start = tran_payload(data)
    cut = start
    for _ in range(100):
        cut = after(data, b"\n", cut)
    return data[:cut + 5]


def garbled_binary_points(data):
    # Header says 80 points, 90 are there: 10 points of data left over.
    return data.replace(b"No. Points: 90", b"No. Points: 80", 1)


def garbled_binary_nan(data):
    # The 11th transient value of v(cap) (point 10, vector 1) becomes nan.
    at = tran_payload(data) + (10 * 3 + 1) * 8
    return data[:at] + struct.pack("<d", float("nan")) + data[at + 8:]


def garbled_binary_variables(data):
    # Operating point header claims 4 variables but lists 3.
    return data.replace(b"No. Variables: 3", b"No. Variables: 4", 1)


def garbled_ascii_value(data):
    # One transient value gets a stray letter in its mantissa.
    at = tran_payload(data)
    for _ in range(40):
        at = after(data, b"\n", at)
    at = after(data, b".", at)
    return data[:at] + b"x" + data[at + 1:]


def garbled_ascii_no_points(data):
    # The first plot loses its "No. Points:" line.
    start = data.index(b"No. Points:")
    return data[:start] + data[after(data, b"\n", start):]


CASES = {
    "rc_binary_truncated.raw": ("rc_binary.raw", truncated_binary),
    "rc_ascii_truncated.raw": ("rc_ascii.raw", truncated_ascii),
    "rc_binary_garbled_points.raw": ("rc_binary.raw", garbled_binary_points),
    "rc_binary_garbled_nan.raw": ("rc_binary.raw", garbled_binary_nan),
    "rc_binary_garbled_variables.raw": ("rc_binary.raw", garbled_binary_variables),
    "rc_ascii_garbled_value.raw": ("rc_ascii.raw", garbled_ascii_value),
    "rc_ascii_no_points.raw": ("rc_ascii.raw", garbled_ascii_no_points),
    "empty.raw": ("rc_ascii.raw", lambda data: b""),
}

def write_cases(folder):
    folder = Path(folder)
    for name, (source, change) in CASES.items():
        broken = change((folder / source).read_bytes())
        (folder / name).write_bytes(broken)
        print(f"{name}: {len(broken)} bytes from {source}")


if __name__ == "__main__":
    write_cases(sys.argv[1])
