#!/usr/bin/env python3
"""Power-on reset releases"""
import math
import os
import sys

# hysteresis about vdd/2, as a share of the final supply
BAND = 0.1


def read_wave(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 4:
                raise ValueError(f'{path}:{number}: expected time, vdd, time, por_n')
            values = [float(field) for field in fields[:4]]
            if not all(math.isfinite(value) for value in values):
                raise ValueError(f'{path}:{number}: value is not finite')
            rows.append((values[0], values[1], values[3]))
    if len(rows) < 10:
        raise ValueError(f'{path}: only {len(rows)} rows')
    for before, after in zip(rows, rows[1:]):
        if after[0] < before[0]:
            raise ValueError(f'{path}: time runs backwards at {after[0]:g} s')
    return rows


def count_releases(rows):
    """Return the number of releases, and the time and supply of the first."""
    band = BAND * max(vdd for _, vdd, _ in rows)

    # Start armed, because por_n must be asserted from the first instant. An output
    # that follows the supply early in the ramp then counts as a release.
    armed = True
    releases = 0
    first = None
    for time, vdd, por_n in rows:
        if por_n < vdd / 2 - band:
            armed = True
        elif armed and por_n > vdd / 2 + band:
            armed = False
            releases += 1
            if first is None:
                first = (time, vdd)
    return releases, first


def main():
    if len(sys.argv) > 1:
        path = sys.argv[1]
    else:
        path = os.path.join(os.environ.get('SIGNOFF_DIR', '.'), 'por_wave.txt')

    # read the waveform
    print(f'releases: reading {path}', file=sys.stderr)
    try:
        rows = read_wave(path)
    except (OSError, ValueError) as error:
        print(f'releases: {error}', file=sys.stderr)
        return 1
    print(f'releases: {len(rows)} rows up to {rows[-1][0]:g} s', file=sys.stderr)

    # count rising crossings
    releases, first = count_releases(rows)
    print(f'releases = {releases}')
    if first is None:
        print('releases: por_n never released', file=sys.stderr)
    else:
        print(f'release_vdd = {first[1]:.4f}')
        print(f'release_ns = {first[0] * 1e9:.1f}')
    return 0


if __name__ == '__main__':
    sys.exit(main())
