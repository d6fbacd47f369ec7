yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# READ
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/sequencer.sv
hierarchy -check -top sequencer

# GENERIC SYNTHESIS
synth -top sequencer -flatten

# MAP TO KIT CELLS
# The kit has only rising-edge flops, so falling-edge ones get a clock inverter.
dfflegalize -cell {$_DFF_PN0_} x
opt_merge
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# CHECK AND WRITE
check -assert
stat -liberty $liberty
file mkdir build/syn
write_verilog -noattr -noexpr -nohex -nodec build/syn/sequencer.v
