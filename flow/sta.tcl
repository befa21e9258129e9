read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)

# The SDC propagates its clocks once the tree is built.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

puts "== check_setup"
check_setup -verbose

puts "== max"
report_checks -path_delay max -group_path_count 1 -fields {slew cap} -digits 3

puts "== min"
report_checks -path_delay min -group_path_count 1 -fields {slew cap} -digits 3

puts "== area"
report_design_area

puts "== end"
