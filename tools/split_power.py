#!/usr/bin/env python3
"""Splits the supply of the power and pdcurrent benches by block.

Usage: python3 tools/split_power.py BUILD_DIR

Copies the project's files into BUILD_DIR, gives each block (and some parts of the bank, clock
chain and trees) its own supply node, a global node held by its own source, writes copies of
benches/power.sp and benches/pdcurrent.sp that keep their own measures and add the average of
every such source over the same window (the benches' own totals then count only what is left on
VDD, and the references), and leaves
BUILD_DIR/benches/split.toml for `signoff sim` (run from BUILD_DIR). Only the supply pins change:
every device, size and signal node is the project's own. The judged benches keep one supply,
because sense sources in their netlists have made transients stop (known-here).
"""
import os
import re
import shutil
import subprocess
import sys

# (file, subcircuit or None, instance pattern, supply node); the first match of a line wins.
RULES = [
    ('cells/adc.sp', None, r'^xladder', 'vdd_ladder'),
    ('cells/adc.sp', None, r'^xtrees', 'vdd_trees'),
    ('cells/adc.sp', None, r'^xlogic', 'vdd_logic'),
    ('cells/clockgen.sp', None, r'^x(delay|tap)\d', 'vdd_clock_line'),
    ('cells/clockgen.sp', None, r'^x(timer|sense|expired|vbst)', 'vdd_vb_timer'),
    ('cells/clockgen.sp', None, r'^x(sbn|sb|stb\d|st|sbb|con4|con4b)\b', 'vdd_track_gates'),
    ('cells/clockgen.sp', None, r'^x(rstn|rst)\b', 'vdd_reset_gates'),
    ('cells/clockgen.sp', None, r'^x', 'vdd_clock_other'),
    ('cells/trackhold.sp', None, r'^x(divider|decouple|start)', 'vdd_vb'),
    ('cells/trackhold.sp', None, r'^x(cboost|charge|bottom|top|input|control|cascode|release|middleup|gate(feed|cascode|release|middleup))', 'vdd_bootstrap'),
    ('cells/trackhold.sp', None, r'^x', 'vdd_trackhold_other'),
    ('cells/trees.sp', None, r'^xboost', 'vdd_tree_boosters'),
    ('cells/trees.sp', None, r'^x', 'vdd_trees'),
    ('cells/bank.sp', 'bank', r'^Xbias', 'vdd_bias'),
    ('cells/bank.sp', 'bank', r'^Xdrive', 'vdd_drivers'),
    ('cells/bank.sp', 'bank', r'^Xdecided', 'vdd_decided'),
    ('cells/bank.sp', 'bank', r'^Xlift', 'vdd_lift_replicas'),
    ('cells/bank.sp', 'bank', r'^Xrst_invert', 'vdd_chain_other'),
    ('cells/bank.sp', 'bank_chain', r'^Xstart_gate', 'vdd_plate_replicas'),
    ('cells/bank.sp', 'bank_chain', r'^X(plate_sense|ready)', 'vdd_preamp_replicas'),
    ('cells/bank.sp', 'bank_chain', r'^X(release_invert|Mwindow|window_sense)', 'vdd_windows'),
    ('cells/bank.sp', 'bank_chain', r'^X(eq|release)\b', 'vdd_chain_other'),
    ('cells/comparator.sp', None, r'^XM(rst)', 'vdd_latch_clock'),
    ('cells/comparator.sp', None, r'^X(R|Meq)', 'vdd_preamplifiers'),
    ('cells/comparator.sp', None, r'^XM(first|charge|second|cross|clear)', 'vdd_latches'),
]


def rewrite(root):
    nodes = []
    by_file = {}
    for path, subckt, pattern, node in RULES:
        by_file.setdefault(path, []).append((subckt, pattern, node))
        if node not in nodes:
            nodes.append(node)
    for path, rules in by_file.items():
        full = os.path.join(root, path)
        lines = open(full).read().split('\n')
        current = None
        for index, line in enumerate(lines):
            match = re.match(r'\.subckt\s+(\S+)', line, re.I)
            if match:
                current = match.group(1)
            for subckt, pattern, node in rules:
                if subckt not in (None, current) or not re.match(pattern, line):
                    continue
                lines[index] = re.sub(r'\bVDD\b', node, line)
                break
        open(full, 'w').write('\n'.join(lines))
    return nodes


def deck(root, name, nodes, title, quantity, unit):
    """Writes benches/NAME_split.sp: the bench's own deck and control section, with a source for
    every supply node, and the average of QUANTITY (an expression of a source's current, %s) over
    the bench's own window (start to stop) for each source, in UNIT (scaled by 1e6)."""
    source = open(os.path.join(root, 'benches', name + '.sp')).read()
    body, control = source.split('.control\n', 1)
    control, tail = control.split('.endc', 1)
    lines = body.split('\n')
    lines[0] = title
    lines.insert(1, '.global ' + ' '.join(nodes))
    lines += ['v%s %s 0 {vdd}' % (node, node) for node in nodes]
    sources = ['vsupply'] + ['v' + node for node in nodes]
    measures = ''
    for source in sources:
        measures += 'let split_%s = %s\n' % (source, quantity % ('i(%s)' % source))
        measures += 'meas tran split_%s_avg avg split_%s from=$&start to=$&stop\n' % (source, source)
        measures += 'let split_%s_avg = split_%s_avg * 1e6\n' % (source, source)
        measures += 'echo "split %s $&split_%s_avg %s"\n' % (source, source, unit)
    text = '\n'.join(lines) + '\n.control\n'
    text += 'save ' + ' '.join('i(%s)' % s for s in sources) + '\n'
    text += control + measures + '.endc' + tail
    open(os.path.join(root, 'benches', name + '_split.sp'), 'w').write(text)


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    root = sys.argv[1]
    if os.path.exists(root):
        shutil.rmtree(root)
    files = subprocess.run(['git', 'ls-files', '-co', '--exclude-standard'], check=True,
                           capture_output=True, text=True).stdout.split()
    for path in files:
        if path.startswith('build/') or not os.path.isfile(path):
            continue
        os.makedirs(os.path.join(root, os.path.dirname(path)), exist_ok=True)
        shutil.copy2(path, os.path.join(root, path))
    nodes = rewrite(root)
    deck(root, 'power', nodes, 'llano-window power, supply split by block (tools/split_power.py)',
         '-supply * %s', 'uW')
    deck(root, 'pdcurrent', nodes, 'llano-window pdcurrent, supply split by block (tools/split_power.py)',
         '-%s', 'uA')
    open(os.path.join(root, 'benches', 'split.toml'), 'w').write(
        'include = "signoff/adc.toml"\nname = "split"\n\n'
        '[[bench]]\nname = "power_split"\ndeck = "benches/power_split.sp"\nminutes = 60\n\n'
        '[[bench]]\nname = "pdcurrent_split"\ndeck = "benches/pdcurrent_split.sp"\nminutes = 60\n')
    print('split: %d supply nodes written to %s' % (len(nodes), root))


main()
