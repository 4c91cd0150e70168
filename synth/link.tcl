# Link one design of direct instances against the cells of one Liberty
yosys read_liberty -lib $::env(WISKET_LIBERTY)
yosys read_verilog -sv $::env(WISKET_DESIGN)
# Without -check, hierarchy accepts a port that the cell lacks.
yosys hierarchy -check -top $::env(WISKET_TOP)
# proc turns any behavioural flop into a Yosys cell, which the judge refuses.
yosys proc
yosys check -assert
# Neither check above sees a port left off an instance, so Python checks the ports in this netlist.
# It is written before stat, whose section must end the log.
yosys write_json $::env(WISKET_NETLIST)
yosys stat -liberty $::env(WISKET_LIBERTY)
