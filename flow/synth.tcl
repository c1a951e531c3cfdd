# cadrung_logic synthesis

set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

# Read the RTL and the kit cells
yosys read_liberty -lib $lib
yosys read_slang rtl/cadrung_logic.sv --top cadrung_logic
yosys hierarchy -check -top cadrung_logic

# Map to sky130_fd_sc_hd
yosys synth -flatten -top cadrung_logic
yosys dfflibmap -liberty $lib
yosys opt -purge
yosys abc -liberty $lib -dont_use sky130_fd_sc_hd__lpflow_*  -dont_use sky130_fd_sc_hd__probe_*
yosys opt_clean -purge
yosys setundef -zero
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Report and write
yosys tee -o $out/cadrung_logic.stat stat -liberty $lib
yosys write_verilog -noattr -noexpr -nohex -nodec $out/cadrung_logic.v
