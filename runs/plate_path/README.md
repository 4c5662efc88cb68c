# Plate path runs

Records of the switch bench (benches/switch.sp) and the ladder_transient bench for the faster
plate path: the lift stage of the line boosters at 3 um and 1.5 um and a root dummy on every
plate. Each file holds the command, the commit and the figures that the deck printed. Every run
is on the schematic, one ngspice thread, one run at a time.

| File | Design | Corner |
|---|---|---|
| switch_typical.txt, switch_slow.txt, switch_fast.txt | final | typical, slow, fast |
| switch_slow_hot.txt, switch_slow_fast_passives.txt, switch_fast_low_hot.txt | final | crossings |
| switch_typical_no_dummy.txt, switch_slow_no_dummy.txt | final without the root dummies | typical, slow |
| switch_typical_before.txt | trees of f891c4e, bench of this branch | typical |
| switch_slow_before.txt | trees and bench of f891c4e | slow |
| switch_*_lift_*.txt | trials of the lift stage and dummy widths | typical, slow |
| ladder_transient_typical.txt, ladder_transient_typical_before.txt | final, trees of f891c4e | typical |
| ladder_transient_typical_no_dummy.txt, ladder_transient_typical_dummy_1u25.txt, ladder_transient_typical_slow_dummy_gate.txt, switch_slow_dummy_1u25.txt | trials of the root dummies | typical, slow |
| scratch_slow.md | scratch variants of the switch bench, cases 0 to 9 | slow |

The runs without the root dummies and before this branch used a netlist written by the same
generator with the dummies removed, or the cells/trees.sp of f891c4e, put in place for the run
and restored afterwards.

These trees are not in the converter. In the convert bench at typical on the rebuilt release
chain (convert_typical_in_converter.txt, 66 of 129 conversions off, 65 of them one code
high and one two codes high, in both ranges). The landed trees on the same chain gave narrow code 23 and the first
conversion of narrow code 16 one code high (commit eb8f6c9), so the root dummies and the lift stage were left out until the cause is found.
