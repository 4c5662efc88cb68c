# Usage: yosys -c tools/synth.tcl (LIBERTY and OUT set in the environment)
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_slang rtl/adc_ctrl.sv --top adc_ctrl
hierarchy -check -top adc_ctrl
synth -top adc_ctrl -flatten
dfflibmap -liberty $liberty
# dfflibmap puts an inverter before every active-low reset pin; one is enough.
opt_merge
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean
check -assert
tee -o $out.stat stat -liberty $liberty
write_json $out.json
write_verilog -noattr $out.v
