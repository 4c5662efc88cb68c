#!/usr/bin/env python3
"""Chain timing of one chain_timing run (benches/chain_timing.sp), one line per conversion.

Usage: python3 tools/chain_timing.py RAW VDD

For each comparator: r, the release (its latch clock at mid-supply) in ns from the CLK fall;
e>r, from eq falling to the release; fr, the preamplifier output 80 ps before the release over
its value 1 ns before the capture; ok, from the last instant after eq fell with the preamplifier
of the other sign than the plates to the release (9.99 where it never had). For comparator 0,
d is its done at mid-supply; 'late' marks a release after the capture. code is read from the
latch outputs 0.2 ns before the capture, bit 0 left out where comparator 0 was late.
"""
import sys
import numpy as np

FIRST, CONVERSIONS, PERIOD = 3, 5, 25e-9
NAMES = ['wide 10', 'wide 10', '0 V', 'VDD', 'narrow 31']


def read_raw(path):
    with open(path, 'rb') as f:
        names, count, points = [], 0, 0
        while True:
            line = f.readline().decode('latin1')
            if not line:
                raise SystemExit('chain_timing: no binary section in ' + path)
            if line.startswith('No. Variables'):
                count = int(line.split(':')[1])
            elif line.startswith('No. Points'):
                points = int(line.split(':')[1])
            elif line.startswith('Variables'):
                names = [f.readline().decode('latin1').split()[1] for _ in range(count)]
            elif line.startswith('Binary'):
                break
        data = np.fromfile(f, dtype=np.float64, count=count * points).reshape(points, count)
    return {name: data[:, i] for i, name in enumerate(names)}


def crossing(t, v, level, after, rising):
    i0 = np.searchsorted(t, after)
    s = v[i0:] - level
    for i in range(1, len(s)):
        if (rising and s[i - 1] < 0 <= s[i]) or (not rising and s[i - 1] >= 0 > s[i]):
            j = i0 + i
            return t[j - 1] + (t[j] - t[j - 1]) * (level - v[j - 1]) / (v[j] - v[j - 1])
    return None


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    d = read_raw(sys.argv[1])
    half = float(sys.argv[2]) / 2
    t = d['time']
    v = lambda name: d['v(%s)' % name]
    bank = 'xcore.xbank.'
    for c in range(CONVERSIONS):
        base = (FIRST + c) * PERIOD
        fall = crossing(t, v('clk'), half, base + 5e-9, False)
        capture = base + PERIOD
        if fall is None:
            raise SystemExit('chain_timing: conversion %d not reached' % c)
        line = '%-9s' % NAMES[c]
        code, late = 0, False
        for k in (4, 3, 2, 1, 0):
            eq = crossing(t, v(bank + 'eq%d' % k), half, fall, False)
            release = crossing(t, v(bank + 'rst%d' % k), half, fall, False)
            if release is None or release > capture:
                line += ' c%d late' % k
                late = True
                continue
            preamp = v(bank + 'xcomparator%d.preamp_p' % k) - v(bank + 'xcomparator%d.preamp_n' % k)
            plates = v('xcore.tref%d' % k) - v('xcore.tsig%d' % k)
            at_release = np.interp(release - 80e-12, t, preamp)
            settled = np.interp(capture - 1e-9, t, preamp)
            sign = np.sign(np.interp(release + 0.5e-9, t, plates))
            window = range(np.searchsorted(t, eq), np.searchsorted(t, release))
            wrong = [t[i] for i in window if np.sign(preamp[i]) != sign]
            ok = (release - wrong[-1]) * 1e9 if wrong else 9.99
            line += ' c%d r %5.2f e>r %4.2f fr %4.2f ok %4.2f' % (
                k, (release - fall) * 1e9, (release - eq) * 1e9, at_release / settled, ok)
            if k == 0:
                done = crossing(t, v('done0'), half, fall, True)
                line += ' d %s' % ('%.2f' % ((done - fall) * 1e9) if done else 'none')
            code = code * 2 + int(np.interp(capture - 0.2e-9, t, v('q%d' % k)) > half)
        line += ' | capture %.2f code %d%s' % ((capture - fall) * 1e9, code, ' (bits 4 to 1)' if late else '')
        print(line)


if __name__ == '__main__':
    main()
