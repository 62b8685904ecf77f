# sar_logic onto the kit's standard cells, typical Liberty
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_verilog -sv rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o build/logic/sar_logic.stat stat -liberty $liberty
write_json build/logic/sar_logic.json
write_verilog -noattr build/logic/sar_logic.v
