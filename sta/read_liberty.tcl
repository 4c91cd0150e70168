# Read one Liberty file and report its cells
read_liberty $::env(WISKET_LIBERTY)
foreach cell [get_lib_cells */*] {
  puts "cell [get_name $cell]"
}
