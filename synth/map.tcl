# Map one design onto the flip-flops and latches of one Liberty
yosys read_verilog -sv $::env(WISKET_DESIGN)
yosys hierarchy -top $::env(WISKET_TOP)
yosys proc
yosys opt
# dfflibmap in this Yosys refuses the coarse $dff and $dlatch cells that proc makes,
# so simplemap splits them into single-bit cells first.
yosys simplemap
yosys dfflibmap -liberty $::env(WISKET_LIBERTY)
yosys opt_clean
yosys stat -liberty $::env(WISKET_LIBERTY)
