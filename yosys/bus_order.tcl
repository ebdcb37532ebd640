# Called by bus_order.ys. Buses need read_liberty -lib, and hierarchy -check on a top module that
# instantiates the cell fails when read_liberty has dropped it.
set liberty $::env(CIBANK_LIBERTY)
set block $::env(CIBANK_BLOCK)
yosys read_liberty -lib $liberty

set channel [file tempfile top_path bus_order_top.v]
puts $channel "module bus_order_top;\n  $block macro ();\nendmodule"
close $channel
try {
    yosys read_verilog $top_path
} finally {
    file delete $top_path
}
yosys hierarchy -check -top bus_order_top

set channel [file tempfile rtlil_path bus_order.il]
close $channel
try {
    yosys write_rtlil $rtlil_path
    set channel [open $rtlil_path]
    set rtlil [read $channel]
    close $channel
} finally {
    file delete $rtlil_path
}

# wire [width N] [offset N] [upto] [signed] input|output|inout N \name, within the cell's module
set in_cell 0
foreach line [split $rtlil "\n"] {
    set words [regexp -all -inline {\S+} $line]
    if {[lindex $words 0] eq "module"} {
        set in_cell [expr {[lindex $words 1] eq "\\$block"}]
        continue
    }
    if {!$in_cell || [lindex $words 0] ne "wire"} {
        continue
    }
    set width 1
    set offset 0
    set upto 0
    set port 0
    for {set i 1} {$i < [llength $words] - 1} {incr i} {
        switch -- [lindex $words $i] {
            width { set width [lindex $words [incr i]] }
            offset { set offset [lindex $words [incr i]] }
            upto { set upto 1 }
            signed {}
            input - output - inout { set port 1; incr i }
            default { error "bus_order: unknown word [lindex $words $i] in: $line" }
        }
    }
    # a bus of one bit has downto false, which Yosys marks as upto
    if {!$port || ($width == 1 && !$upto)} {
        continue
    }
    set name [string range [lindex $words end] 1 end]
    set out "bus $name"
    for {set k 0} {$k < $width} {incr k} {
        set bit [expr {$upto ? $offset + $k : $offset + $width - 1 - $k}]
        append out " $name\[$bit\]"
    }
    puts $out
}
