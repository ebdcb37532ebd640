# The bits of every bus of the macro cell CIBANK_BLOCK in the Liberty file CIBANK_LIBERTY, in the
# order OpenSTA holds them, one line a bus: bus D D[3] D[2] D[1] D[0]
read_liberty $::env(CIBANK_LIBERTY)
set cells [get_lib_cells */$::env(CIBANK_BLOCK)]
if {[llength $cells] != 1} {
    error "bus_order: [llength $cells] cells named $::env(CIBANK_BLOCK) in $::env(CIBANK_LIBERTY)"
}
set cell_name [get_full_name [lindex $cells 0]]

# the banks' own variables are internal buses and are left out
foreach port [get_lib_pins $cell_name/*] {
    if {![$port is_bus] || [get_property $port direction] eq "internal"} {
        continue
    }
    set line "bus [get_name $port]"
    set members [$port member_iterator]
    while {[$members has_next]} {
        append line " [get_name [$members next]]"
    }
    $members finish
    puts $line
}
