# ------------------------------------------------------------------------------
# size_draw.py    random primitive sizes for a sign-off outside CI
# ------------------------------------------------------------------------------
"""Draws sizes that each generator accepts and writes a sign-off configuration
that lists them, so that a run of `signoff run` on it tries sizes that no
test uses. The draw is seeded, so one seed gives one list.

    python3 -m diorite.study.size_draw build/size_draw.toml [count] [seed]
"""

import random
import sys
from pathlib import Path

from .. import cells, params
from ..cells import cmim_array, guard_ring, mirror, pair, pair_common_centroid, pair_interdigitated, rf_nmos, rppd_array


def draw_length(generator, low, high, step):
    return generator.randrange(low // step, high // step + 1) * step


def rf_nmos_name(generator):
    # widths and lengths weighted towards the small end, where the rules bind
    w = draw_length(generator, *rf_nmos.WIDTH_RANGE, 10)
    l = draw_length(generator, rf_nmos.LENGTH_RANGE[0], generator.choice((300, 1000)), 5)
    nf = generator.randint(*rf_nmos.FINGER_RANGE)
    return rf_nmos.RfNmos.parse({"w": params.name_length(w), "l": params.name_length(l),
                                 "nf": str(nf), "guard": "1"}).name


def guard_ring_name(generator):
    kind = generator.choice(("ptap", "ntap"))
    least = guard_ring.OPENING_LEAST[kind]
    high = generator.choice((5000, 50000))
    w, h = (draw_length(generator, least, high, 5) for _ in range(2))
    width = draw_length(generator, *guard_ring.WIDTH_RANGE, 5)
    return guard_ring.GuardRing.parse({"w": params.name_length(w), "h": params.name_length(h), "kind": kind,
                                       "width": params.name_length(width)}).name


def rppd_array_name(generator):
    w = draw_length(generator, *rppd_array.WIDTH_RANGE, 5)
    l = draw_length(generator, rppd_array.LENGTH_RANGE[0], generator.choice((5000, 50000)), 5)
    return rppd_array.RppdArray.parse({
        "w": params.name_length(w), "l": params.name_length(l),
        "n": str(generator.randint(*rppd_array.COUNT_RANGE)),
        "connect": generator.choice(rppd_array.CONNECTIONS),
        "dummies": str(generator.randint(*rppd_array.DUMMY_RANGE))}).name


def mirror_name(generator):
    w = draw_length(generator, *mirror.WIDTH_RANGE, 10)
    l = draw_length(generator, mirror.LENGTH_RANGE[0], generator.choice((1000, mirror.LENGTH_RANGE[1])), 5)
    while True:
        counts = [generator.randint(*mirror.COUNT_RANGE) for _ in range(generator.randint(*mirror.DEVICES_RANGE))]
        if sum(counts) <= mirror.UNITS_MOST and sum(count % 2 for count in counts) <= 1:
            break
    rdeg = generator.choice((0, draw_length(generator, *mirror.RDEG_RANGE, 1)))
    return mirror.Mirror.parse({"w": params.name_length(w), "l": params.name_length(l),
                                "ratio": "x".join(map(str, counts)), "dummies": generator.choice(mirror.DUMMY_CHOICES),
                                "rdeg": str(rdeg)}).name


def cmim_array_name(generator):
    w, l = (draw_length(generator, cmim_array.WIDTH_RANGE[0], generator.choice((5000, cmim_array.WIDTH_RANGE[1])), 5)
            for _ in range(2))
    nx, ny = (generator.randint(*cmim_array.COUNT_RANGE) for _ in range(2))
    return cmim_array.CmimArray.parse({"w": params.name_length(w), "l": params.name_length(l),
                                       "nx": str(nx), "ny": str(ny)}).name


def pair_common(generator):
    """w, l, dummies, kind and sources of either pair."""
    w = draw_length(generator, pair.WIDTH_RANGE[0], generator.choice((5000, pair.WIDTH_RANGE[1])), 10)
    l = draw_length(generator, pair.LENGTH_RANGE[0], generator.choice((1000, pair.LENGTH_RANGE[1])), 5)
    return {"w": params.name_length(w), "l": params.name_length(l),
            "dummies": str(generator.randint(*pair.DUMMY_RANGE)), "kind": generator.choice(tuple(pair.KINDS)),
            "sources": generator.choice(pair.SOURCES)}


def letters(generator, count):
    """A shuffled row of count A and count B."""
    row = list("A" * count + "B" * count)
    generator.shuffle(row)
    return "".join(row)


def pair_common_centroid_name(generator):
    # A drawn pattern whose centroids differ is refused, and another is drawn.
    while True:
        rows = generator.choice((1, 2))
        length = generator.choice((2, 4)) if rows == 1 else generator.choice((1, 2, 3))
        text = letters(generator, rows * length // 2)
        pattern = "/".join(text[start:start + length] for start in range(0, len(text), length))
        per_pattern = pattern.count("A")
        units = per_pattern * generator.randint(1, pair_common_centroid.UNIT_RANGE[1] // per_pattern)
        try:
            return pair_common_centroid.PairCommonCentroid.parse(
                {**pair_common(generator), "units": str(units), "pattern": pattern}).name
        except params.ParameterError:
            continue


def pair_interdigitated_name(generator):
    while True:
        pattern = letters(generator, generator.choice((1, 2)))
        groups = pattern.count("A") * generator.randint(1, pair_interdigitated.FINGER_RANGE[1] // 2 // pattern.count("A"))
        try:
            return pair_interdigitated.PairInterdigitated.parse(
                {**pair_common(generator), "nf": str(2 * groups), "pattern": pattern}).name
        except params.ParameterError:
            continue


DRAWS = (rf_nmos_name, guard_ring_name, rppd_array_name, mirror_name, cmim_array_name,
         pair_common_centroid_name, pair_interdigitated_name)


def draw(count, seed):
    generator = random.Random(seed)
    names = []
    while len(names) < count:
        name = DRAWS[len(names) % len(DRAWS)](generator)
        if name not in names:
            names.append(cells.from_name(name).name)
    return names


def configuration(names):
    listed = "".join(f'    "{name}",\n' for name in names)
    return ("# Written by python3 -m diorite.study.size_draw; not for CI.\n"
            'include = "signoff/primitives.limits.toml"\n\n'
            f"[library]\ncells = [\n{listed}]\n"
            'layout     = "build/gds/{cell}.gds"\n'
            'schematic  = "build/spice/{cell}.spice"\n'
            'parasitics = "rc"\n')


def main(arguments):
    if not arguments:
        raise SystemExit(__doc__.strip().splitlines()[-1].strip())
    count = int(arguments[1]) if len(arguments) > 1 else 24
    seed = int(arguments[2]) if len(arguments) > 2 else 1
    names = draw(count, seed)
    Path(arguments[0]).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments[0]).write_text(configuration(names))
    print("\n".join(names))


if __name__ == "__main__":
    main(sys.argv[1:])
