* The input pins of the logic (adc_ctrl) as the core sees them, for benches that run the core
* alone and replay its logic inputs into the RTL afterwards (benches/record_replay.sp).
* Each value is the kit cells' input capacitance from the typical Liberty, summed over the
* pins on that net in the synthesised netlist of rtl/adc_ctrl.sv. The values were read off
* build/logic/adc_ctrl.json and the Liberty once and typed in; nothing checks them against a new
* synthesis, so they must be read again whenever the RTL changes.
.subckt logic_pins VSS CLK PD RANGE q4 q3 q2 q1 q0 done4 done3 done2 done1 done0
+ dl4 dl3 dl2 dl1 dl0
xclk CLK VSS cparasitic c=10.5f $ two synchroniser flops and the clock gate
xpd PD VSS cparasitic c=48.8f $ the reset pins of all seventeen flops
xrange RANGE VSS cparasitic c=7.2f
xq4 q4 VSS cparasitic c=3.0f
xq3 q3 VSS cparasitic c=2.9f
xq2 q2 VSS cparasitic c=2.9f
xq1 q1 VSS cparasitic c=2.9f
xq0 q0 VSS cparasitic c=2.3f
xdone4 done4 VSS cparasitic c=2.9f
xdone3 done3 VSS cparasitic c=2.9f
xdone2 done2 VSS cparasitic c=2.9f
xdone1 done1 VSS cparasitic c=2.9f
xdone0 done0 VSS cparasitic c=2.9f
xdl4 dl4 VSS cparasitic c=2.8f
xdl3 dl3 VSS cparasitic c=2.8f
xdl2 dl2 VSS cparasitic c=2.8f
xdl1 dl1 VSS cparasitic c=2.8f
xdl0 dl0 VSS cparasitic c=2.8f
.ends logic_pins
