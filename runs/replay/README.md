# The logic replayed after the transient

Records of the change that made `make convert` run the core alone and replay the logic's RTL
on the recorded inputs (doc/notes/converter.md, "The logic replayed after the transient").

- make_convert.txt: `make convert` at typical on one core, with the ngspice counts of its run.
- ci_859c238.txt: the signoff part of the CI run on a clean clone of 859c238, SIGNOFF OPEN.
- dcosim_attempt.sp: the d_cosim form that was tried first and dropped, as signoff flattened it
  into the quick deck. Its counts, and those of the scratch copies that bridged fewer inputs,
  are in the converter notes. The scratch decks themselves were not kept: each was the run.sp
  of the d_cosim quick deck with three conversions and the bridge line edited.
