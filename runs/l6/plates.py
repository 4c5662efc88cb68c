# Usage: python3 plates.py RAW [SUPPLY_V] [LATE_NS], for the raw files of probe.sp and probe_delay.sp
import sys

import numpy


def read_raw(path):
    data = open(path, 'rb').read()
    split = data.index(b'Binary:\n')
    lines = data[:split].decode().splitlines()
    count = int(next(line for line in lines if line.startswith('No. Variables:')).split(':')[1])
    points = int(next(line for line in lines if line.startswith('No. Points:')).split(':')[1])
    first = lines.index('Variables:') + 1
    names = [lines[first + index].split()[1].lower() for index in range(count)]
    values = numpy.frombuffer(data[split + 8:split + 8 + 8 * count * points], dtype=numpy.float64)
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def crossing(time, wave, level, rising, after=0.0):
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        before, now = wave[index - 1] - level, wave[index] - level
        if (rising and before < 0 <= now) or (not rising and before > 0 >= now):
            return time[index - 1] + (time[index] - time[index - 1]) * before / (before - now)
    return None


def main(path, supply, late):
    waves = read_raw(path)
    time = waves['time']
    half = supply / 2

    def node(name):
        return waves['v(%s)' % name]

    def value(name, instant):
        return float(numpy.interp(instant, time, node(name)))

    open_plates = crossing(time, node('stb'), half, True)
    print('# %s' % path)
    print('# CLK falls at %.3f ns, S_T opens at %.3f ns, con4 rises at %.3f ns, rst falls at %.3f ns' % (
        crossing(time, node('clk'), half, False) * 1e9, open_plates * 1e9,
        crossing(time, node('con4'), half, True) * 1e9, crossing(time, node('rst'), half, False) * 1e9))
    print('# comparator, start (con4 or done above) ns, eq falls ns, release ns, done ns, bit,'
          ' plate difference at eq fall, 0.3 ns before release, at release and at %.1f ns (mV),'
          ' preamplifier output 80 ps before release and at release (mV)' % (late * 1e9))
    for comparator in (4, 3, 2, 1, 0):
        start_node = 'con4' if comparator == 4 else 'done%d' % (comparator + 1)
        start = crossing(time, node(start_node), half, True)
        equalised = crossing(time, node('xbank.eq%d' % comparator), half, False, open_plates)
        release = crossing(time, node('xbank.rst%d' % comparator), half, False)
        decided = crossing(time, node('done%d' % comparator), half, True)
        bit = int(value('q%d' % comparator, decided + 0.3e-9) > half) if decided else None

        def plate(instant):
            return 1e3 * (value('pref%d' % comparator, instant) - value('psig%d' % comparator, instant))

        def preamplifier(instant):
            prefix = 'xbank.xcomparator%d.' % comparator
            return 1e3 * (value(prefix + 'preamp_p', instant) - value(prefix + 'preamp_n', instant))

        print('%d %.3f %.3f %.3f %s %s %+.3f %+.3f %+.3f %+.3f %+.3f %+.3f' % (
            comparator, start * 1e9, equalised * 1e9, release * 1e9,
            '%.3f' % (decided * 1e9) if decided else 'none', bit,
            plate(equalised), plate(release - 0.3e-9), plate(release), plate(late),
            preamplifier(release - 80e-12), preamplifier(release)))


if __name__ == '__main__':
    main(sys.argv[1], float(sys.argv[2]) if len(sys.argv) > 2 else 1.2,
         float(sys.argv[3]) * 1e-9 if len(sys.argv) > 3 else 18.8e-9)
