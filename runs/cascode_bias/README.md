# Cascode bias pumped above VDD

Records of the attempt at W2 of the design review, made on its own branch (commits 5bfd1bd to
f328c7d) and taken out of the bank again. The bias pumped the cascode gates to about 1.5 V from
rst, once a period, with a PMOS clamp at VDD plus its VSG.

- overload_*.txt: `signoff sim benches/design.toml overload --corner CORNER` on commit 4ffa36b,
  one comparator with the present bias and the pumped bias side by side, plate steps of
  +-0.75 V, +-0.3 V and 5 mV with eq falling at the step and the latch released 1.3 ns later.
- cascode_level_probe.txt: the same bench with the cascode gates held at fixed levels.
- offset_typical_pumped.txt and offset_typical_plain.txt: `signoff sim signoff/adc.toml offset
  --corner typical -j 3`, 30 seeds, on the rebuilt release chain with the pumped bias (commit
  6e69057, the pump's nodes started at VDD + 0.3 V) and with the plain bias (commit eb8f6c9).
- offset_typical_pumped_wide_clamp.txt: the same bench on commit be98f1d with the pumped bias
  put back and its clamp PMOS at 40 um in four fingers (the level 1.48 V at typical and 1.50 V
  at slow in the overload bench, from 1.52 and 1.53 V), the pump's nodes started at VDD + 0.2 V.
  Comparator 4 is the worst at 4.88 mV.
- offset_typical_plain_be98f1d.txt: the same bench on commit be98f1d with the plain bias, 30
  seeds at typical: 2.37 to 2.79 mV. The 6-step search puts every seed in the same bin as on the
  landed chain, so the sigmas equal those of the CI run to the last digit.
- offset_typical_pumped_static.txt: be98f1d with the pumped bias (10 um clamp) and its clock gate
  tied off in a scratch copy, so that the pump holds the level that the bench starts it at
  (VDD + 0.3 V) and switches at no edge: 3.17 to 5.05 mV. The level itself, not the pump's
  edges, raises the offset.
