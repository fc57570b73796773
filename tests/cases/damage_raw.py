# =============================================================================
# damage_raw.py    damaged copies of a good raw file
# =============================================================================

import re
import sys
from pathlib import Path

DAMAGES = ("zeroed_half", "zeroed_block", "truncated", "short")
POINT_START = re.compile(rb"(?m)^ *\d+\t")


def layout(data):
    """Header end, point count and byte offset of every point in the body."""
    for marker in (b"\nBinary:\n", b"\nValues:\n"):
        end = data.find(marker)
        if end >= 0:
            break
    else:
        sys.exit("no Binary: or Values: line")
    header = data[:end].decode("ascii")
    body_start = end + len(marker)
    variables = int(re.search(r"No\. Variables:\s*(\d+)", header).group(1))
    points = int(re.search(r"No\. Points:\s*(\d+)", header).group(1))

    if marker == b"\nBinary:\n":
        record = variables * (16 if "complex" in header.split("Flags:")[1].split("\n")[0] else 8)
        starts = [body_start + point * record for point in range(points + 1)]
    else:
        body = data[body_start:]
        starts = [body_start + match.start() for match in POINT_START.finditer(body)]
        starts.append(len(data))
    if len(starts) != points + 1 or starts[-1] != len(data):
        sys.exit("body does not hold the header's points")
    return body_start, points, starts


def damage(data, kind):
    body_start, points, starts = layout(data)
    size = len(data) - body_start

    # zeroing keeps the length, so only the values tell
    if kind == "zeroed_half":
        return data[:body_start] + bytes(size // 2) + data[body_start + size // 2:]
    if kind == "zeroed_block":
        first = body_start + size * 2 // 5 + 3
        last = body_start + size * 3 // 5 + 3
        return data[:first] + bytes(last - first) + data[last:]

    # cut inside a value of the point two thirds in
    if kind == "truncated":
        point = points * 2 // 3
        return data[:starts[point] + (starts[point + 1] - starts[point]) // 2 + 3]

    # whole points dropped from the end
    return data[:starts[points - max(1, points // 4)]]


def main():
    kind, source, target = sys.argv[1:]
    if kind not in DAMAGES:
        sys.exit(f"no damage named {kind}")
    Path(target).write_bytes(damage(Path(source).read_bytes(), kind))


if __name__ == "__main__":
    main()
