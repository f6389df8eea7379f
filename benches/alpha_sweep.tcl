# KADRIX alpha sweep bench
source [file join [file dirname [info script]] .. scripts kadrix_bench.tcl]

# Step all eight codes at both insertions and keep the table
set search [kadrix::alpha_search $folder $vdd full]
kadrix::write_search_table $search [file join $folder alpha_search.txt]
puts "trim_code = [dict get $search code]"
