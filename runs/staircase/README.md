# One-code staircase at typical

These records back "The one-code staircase at typical" in doc/notes/converter.md. Both come from
the working tree that became the commit adding this folder (schematic, typical, core alone with
the logic's RTL replayed).

| Record | What it is |
|---|---|
| convert_typical.txt | the post output of the convert bench (`signoff sim signoff/adc.toml convert --corner typical`): every code right but narrow code 16, which reads 17 on the conversion after code 15 |
| probe_code16.txt | the convert deck with the narrow levels of codes 14, 15, 16, 16, 15, 16, 17, 16 (one conversion each) in place of the staircase and comparator 0's plates, preamplifier outputs, latch and release saved; the table was read from its raw file |

The probe deck was the run folder's run.sp of the convert bench with its vinput, vrange and save
lines edited; it was not kept.
