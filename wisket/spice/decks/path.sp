* wisket path of $case at $corner
.lib "$models" $section
$includes
.temp $temp
.param vdd=$vdd
VVDD VDD 0 {vdd}
VVSS VSS 0 0
$sources
$instances
$initial
.options $options
