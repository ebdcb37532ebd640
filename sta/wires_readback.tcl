# A case's wires.spef read into OpenSTA with our cell library and the case's block.v; prints the
# annotation report and every net's wire capacitance, for the read-back test
read_liberty $::env(CIBANK_LIBERTY)
read_verilog $::env(CIBANK_CASE)/block.v
link_design $::env(CIBANK_BLOCK)
read_spef $::env(CIBANK_CASE)/wires.spef
report_parasitic_annotation -report_unannotated
foreach net [get_nets *] {
    report_net -digits 6 [get_full_name $net]
}
