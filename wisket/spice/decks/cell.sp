* wisket bench of $cell at $corner
.lib "$models" $section
.include "$netlist"
.temp $temp
.param vdd=$vdd
VVDD VDD 0 {vdd}
VVSS VSS 0 0
$sources
$loads
XDUT $ports $cell
.options $options
