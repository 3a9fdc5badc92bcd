set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out build/sequencer

yosys read_liberty -lib $liberty
yosys read_slang rtl/sequencer.sv
yosys hierarchy -check -top sequencer
yosys synth -top sequencer -flatten

# dfflibmap puts an inverter on every reset pin, and opt merges them into one
yosys dfflibmap -liberty $liberty
yosys opt

yosys abc -liberty $liberty
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge
yosys check -assert

yosys tee -q -o $out/stat.txt stat -liberty $liberty
yosys write_json $out/sequencer.json
yosys write_verilog -noattr $out/sequencer.v
