* The latch-difference sensors added to the deck in trials e2, e3, v1 and v4 (step_trials.txt):
* each drives an isolated 10 pF capacitor whose truncation error limits the step while a
* latch regenerates. They load nothing.
Bsense4 sense4 0 V=v(xcore.xbank.latch_q4)-v(xcore.xbank.latch_qb4)
Csense4 sense4 0 10p
Bsense3 sense3 0 V=v(xcore.xbank.latch_q3)-v(xcore.xbank.latch_qb3)
Csense3 sense3 0 10p
Bsense2 sense2 0 V=v(xcore.xbank.latch_q2)-v(xcore.xbank.latch_qb2)
Csense2 sense2 0 10p
Bsense1 sense1 0 V=v(xcore.xbank.latch_q1)-v(xcore.xbank.latch_qb1)
Csense1 sense1 0 10p
Bsense0 sense0 0 V=v(xcore.xbank.latch_q0)-v(xcore.xbank.latch_qb0)
Csense0 sense0 0 10p
