# Front end onto the kit's standard cells
yosys -import
set liberty $::env(LIBERTY)
set output $::env(OUTPUT)

# Read and synthesise
read_slang rtl/sulvane_frontend.sv
synth -top sulvane_frontend -flatten

# Map onto the kit's cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets -ports
opt_clean -purge

# Report and write
stat -liberty $liberty
write_json $output
