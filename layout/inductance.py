"""Partial inductance of the drawn ground returns and CB-base path of a stage cell.

Each segment is taken as a flat strip of its drawn length and width carrying a uniform
current, and its partial self-inductance comes from Neumann's formula for two parallel
filaments, averaged over the width. A climb between metals is a strip as tall as the
dielectric between them in the kit's stack, and as wide as its pad. Segments add in series,
so mutual inductance between them is left out.

usage: inductance.py CELL.paths [ITF]
"""
import math
import os
import re
import sys

MU0 = 4e-7 * math.pi
ITF = "ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf"
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "metal6", "metal7"]
ITF_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def filaments(length, distance):
    """Mutual partial inductance (H) of two parallel filaments of equal length (m)."""
    if distance == 0:
        raise ValueError("filaments at zero distance")
    return MU0 / (2 * math.pi) * (length * math.asinh(length / distance)
                                  - math.hypot(length, distance) + distance)


def strip(length_um, width_um, steps=4000):
    """Partial self-inductance (pH) of a flat strip, from filaments averaged over its width."""
    if length_um < 0 or width_um <= 0:
        raise ValueError(f"strip of length {length_um} um and width {width_um} um")
    if length_um == 0:
        return 0.0
    length, width = length_um * 1e-6, width_um * 1e-6

    # L = 2/w^2 * integral over d from 0 to w of (w - d) M(d); the log at d = 0 is taken
    # out by the substitution d = w s^2 and the rest summed at midpoints
    total = 0.0
    for index in range(steps):
        s = (index + 0.5) / steps
        distance = width * s * s
        total += (width - distance) * filaments(length, distance) * 2 * width * s / steps
    return 2 * total / width ** 2 * 1e12


def read_stack(path):
    """Height (um) of the dielectric that each metal sits in, from an ITF file, by Magic name."""
    with open(path) as handle:
        layers = []
        for line in handle:
            match = re.match(r"\s*(DIELECTRIC|CONDUCTOR)\s+(\w+)\s*\{[^}]*THICKNESS\s*=\s*([0-9.]+)", line)
            if match:
                layers.append((match.group(1), match.group(2), float(match.group(3))))
    climbs = {}
    for index, (kind, name, _) in enumerate(layers):
        if kind != "CONDUCTOR" or name not in ITF_NAMES or index == 0:
            continue
        above = layers[index - 1]
        if above[0] != "DIELECTRIC":
            raise ValueError(f"{path}: no dielectric above {name}")
        climbs[METALS[ITF_NAMES.index(name)]] = above[2]
    missing = [metal for metal in METALS[:6] if metal not in climbs]
    if missing:
        raise ValueError(f"{path}: no thickness for {', '.join(missing)}")
    return climbs


def climb_height(stack, low, high):
    first, last = METALS.index(low), METALS.index(high)
    if last <= first:
        raise ValueError(f"a climb from {low} to {high}")
    return sum(stack[METALS[level]] for level in range(first, last))


def read_paths(path):
    segments = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            line = line.strip()
            if not line or line.startswith("#"):
                continue
            words = line.split()
            if len(words) != 5:
                raise ValueError(f"{path}:{number}: expected 5 fields: {line}")
            name, what, layer = words[:3]
            try:
                length, width = float(words[3]), float(words[4])
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line}") from None
            segments.append((name, what, layer, length, width))
    if not segments:
        raise ValueError(f"{path}: no segments")
    return segments


def estimate(segments, stack):
    """Per segment (path, segment, layer, length_um, width_um, pH), and the total of each path."""
    rows, totals = [], {}
    for name, what, layer, length, width in segments:
        if ":" in layer:
            low, high = layer.split(":")
            length = climb_height(stack, low, high)
        henry = strip(length, width)
        rows.append((name, what, layer, length, width, henry))
        totals[name] = totals.get(name, 0.0) + henry
    return rows, totals


def main(argv):
    if len(argv) not in (1, 2):
        raise SystemExit(__doc__)
    itf = argv[1] if len(argv) == 2 else os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), ITF)
    rows, totals = estimate(read_paths(argv[0]), read_stack(itf))
    print("| Path | Segment | Layer | Length (um) | Width (um) | L (pH) |")
    print("|---|---|---|---|---|---|")
    for name, what, layer, length, width, henry in rows:
        print(f"| {name} | {what} | {layer} | {length:.2f} | {width:.2f} | {henry:.2f} |")
    for name, henry in totals.items():
        print(f"{name}_ph = {henry:.2f}")


if __name__ == "__main__":
    main(sys.argv[1:])
