# Read one Liberty library
# sta passes no arguments to its command file, so `ward-stack lib` names the library in WARD_STACK_LIBRARY. Every
# line that OpenSTA prints besides the report below fails the read.
read_liberty $::env(WARD_STACK_LIBRARY)

# report each library read
foreach library [get_libs *] {
  set name [get_name $library]
  puts "read library $name with [llength [get_lib_cells $name/*]] cells"
}
